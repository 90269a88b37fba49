Trisca stage transient: eight periods at 10 MS/s, then a 1 us hold at each input level
.include spice/trisca.spice

* supplies and bench reference
vdd vdd 0 {vdd}
vref vref 0 {vdd}
iref vref iref dc 10u

* common-mode reference of the adc
vcm_source vcm_ideal 0 {vdd/2}
rvcm vcm_ideal vcm 100
cvcm vcm 0 10p

* clock: high samples, low holds; the last two holds last 1 us
vclk clk_source 0 pwl(0 {vdd}
+ 70n {vdd} 70.5n 0 120n 0 120.5n {vdd} 170n {vdd} 170.5n 0 220n 0 220.5n {vdd}
+ 270n {vdd} 270.5n 0 320n 0 320.5n {vdd} 370n {vdd} 370.5n 0 420n 0 420.5n {vdd}
+ 470n {vdd} 470.5n 0 520n 0 520.5n {vdd} 570n {vdd} 570.5n 0 620n 0 620.5n {vdd}
+ 670n {vdd} 670.5n 0 720n 0 720.5n {vdd} 770n {vdd} 770.5n 0 820n 0 820.5n {vdd}
+ 870n {vdd} 870.5n 0 1870n 0 1870.5n {vdd} 1920n {vdd} 1920.5n 0 2920n 0 2920.5n {vdd})
rclk clk_source clk 50

* input: vdd/2 +- 0.1 V, alternating, changed 5 ns into each hold
vin in_source 0 pwl(0 {vdd/2+0.1}
+ 75n {vdd/2+0.1} 76n {vdd/2-0.1} 175n {vdd/2-0.1} 176n {vdd/2+0.1}
+ 275n {vdd/2+0.1} 276n {vdd/2-0.1} 375n {vdd/2-0.1} 376n {vdd/2+0.1}
+ 475n {vdd/2+0.1} 476n {vdd/2-0.1} 575n {vdd/2-0.1} 576n {vdd/2+0.1}
+ 675n {vdd/2+0.1} 676n {vdd/2-0.1} 775n {vdd/2-0.1} 776n {vdd/2+0.1}
+ 875n {vdd/2+0.1} 876n {vdd/2-0.1})
rin in_source in 100

xdut vdd 0 in vcm out clk iref trisca

* the unity-gain sampling loop needs a start near its solution for the operating point
.nodeset v(out)={vdd/2} v(xdut.x)={vdd/2}

* adc sampling capacitor, 1 pF
xload out 0 cap_cmim w=25.8u l=25.8u

.control
set wr_singlescale
set wr_vecnames
save v(out) v(in) v(clk) v(vdd) v(xdut.xstage.p2) i(vdd)
tran 20p 2935n 0 50p
let vout = v(out)
let vin = v(in)
let vclk = v(clk)
let vsup = v(vdd)
let vp2 = v(xdut.xstage.p2)
let idd = -i(vdd)
wrdata stage.txt vout vin vclk vsup vp2 idd
.endc
.end

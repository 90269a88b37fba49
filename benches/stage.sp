Trisca stage transient: eight periods at 10 MS/s into the adc's switched load, then a 1 us hold at each input level
.include spice/trisca.spice
.include benches/adc.spi

* supplies and bench reference
vdd vdd 0 {vdd}
vref vref 0 {vdd}
iref vref iref dc 10u

* clock: high samples, low holds; the last four holds last 1 us
vclk clk_source 0 pwl(0 {vdd} 70n {vdd} 70.5n 0 120n 0 120.5n {vdd} 170n {vdd} 170.5n 0
+ 220n 0 220.5n {vdd} 270n {vdd} 270.5n 0 320n 0 320.5n {vdd} 370n {vdd} 370.5n 0
+ 420n 0 420.5n {vdd} 470n {vdd} 470.5n 0 520n 0 520.5n {vdd} 570n {vdd} 570.5n 0
+ 620n 0 620.5n {vdd} 670n {vdd} 670.5n 0 720n 0 720.5n {vdd} 770n {vdd} 770.5n 0
+ 820n 0 820.5n {vdd} 870n {vdd} 870.5n 0 1870n 0 1870.5n {vdd} 1920n {vdd} 1920.5n 0
+ 2920n 0 2920.5n {vdd} 2970n {vdd} 2970.5n 0 3970n 0 3970.5n {vdd} 4020n {vdd} 4020.5n 0
+ 5020n 0 5020.5n {vdd})
rclk clk_source clk 50

* the adc tracks from 5 ns after clk falls until clk rises
vtrack track_source 0 pwl(0 0 75n 0 75.5n {vdd} 120n {vdd} 120.5n 0 175n 0 175.5n {vdd}
+ 220n {vdd} 220.5n 0 275n 0 275.5n {vdd} 320n {vdd} 320.5n 0 375n 0 375.5n {vdd}
+ 420n {vdd} 420.5n 0 475n 0 475.5n {vdd} 520n {vdd} 520.5n 0 575n 0 575.5n {vdd}
+ 620n {vdd} 620.5n 0 675n 0 675.5n {vdd} 720n {vdd} 720.5n 0 775n 0 775.5n {vdd}
+ 820n {vdd} 820.5n 0 875n 0 875.5n {vdd} 1870n {vdd} 1870.5n 0 1925n 0 1925.5n {vdd}
+ 2920n {vdd} 2920.5n 0 2975n 0 2975.5n {vdd} 3970n {vdd} 3970.5n 0 4025n 0 4025.5n {vdd}
+ 5020n {vdd} 5020.5n 0)
rtrack track_source track 50
vtrackb trackb_source 0 pwl(0 {vdd} 75n {vdd} 75.5n 0 120n 0 120.5n {vdd} 175n {vdd} 175.5n 0
+ 220n 0 220.5n {vdd} 275n {vdd} 275.5n 0 320n 0 320.5n {vdd} 375n {vdd} 375.5n 0
+ 420n 0 420.5n {vdd} 475n {vdd} 475.5n 0 520n 0 520.5n {vdd} 575n {vdd} 575.5n 0
+ 620n 0 620.5n {vdd} 675n {vdd} 675.5n 0 720n 0 720.5n {vdd} 775n {vdd} 775.5n 0
+ 820n 0 820.5n {vdd} 875n {vdd} 875.5n 0 1870n 0 1870.5n {vdd} 1925n {vdd} 1925.5n 0
+ 2920n 0 2920.5n {vdd} 2975n {vdd} 2975.5n 0 3970n 0 3970.5n {vdd} 4025n {vdd} 4025.5n 0
+ 5020n 0 5020.5n {vdd})
rtrackb trackb_source trackb 50

* input: vdd/2 +- 0.1 V and the ends of the range, vdd/2 +- 0.125 V, alternating so that the adc
* brings the opposite level's charge to every hold. the change comes 5 ns after clk falls, before p2
* rises at every corner but ff_cold, and couples through the off sampling switches onto the floating
* plates, so settle_ns reads shorter than with the input held through the hold
vin in_source 0 pwl(0 {vdd/2+0.1} 75n {vdd/2+0.1} 76n {vdd/2-0.1} 175n {vdd/2-0.1} 176n {vdd/2+0.125}
+ 275n {vdd/2+0.125} 276n {vdd/2-0.125} 375n {vdd/2-0.125} 376n {vdd/2+0.125} 475n {vdd/2+0.125} 476n {vdd/2-0.1}
+ 575n {vdd/2-0.1} 576n {vdd/2+0.1} 675n {vdd/2+0.1} 676n {vdd/2-0.125} 775n {vdd/2-0.125} 776n {vdd/2+0.1}
+ 875n {vdd/2+0.1} 876n {vdd/2-0.1} 1925n {vdd/2-0.1} 1926n {vdd/2+0.125} 2975n {vdd/2+0.125} 2976n {vdd/2-0.125})
rin in_source in 100

xdut vdd 0 in vcm out clk iref trisca
xadc out track trackb vdd 0 adc_load

* the unity-gain sampling loop and the clock generator start in the sampling state, the plates at
* the first input level: with every leaf extracted the operating point at ss_cold otherwise fails
* through gmin and source stepping alike, or converges only by chance
.nodeset v(out)={vdd/2} v(xdut.x)={vdd/2} v(vcm)={vdd/2}
+ v(xdut.xstage.a)={vdd/2+0.1} v(xdut.xstage.b)={vdd/2+0.1} v(xdut.xstage.xswitches.zero)={vdd/2}
+ v(xdut.xstage.p1)={vdd} v(xdut.xstage.p1b)=0 v(xdut.xstage.p1e)={vdd} v(xdut.xstage.p1eb)=0
+ v(xdut.xstage.p2)=0 v(xdut.xstage.p2b)={vdd}
+ v(xdut.xstage.xclock.clk_n)=0 v(xdut.xstage.xclock.clk_buffer)={vdd}
+ v(xdut.xstage.xclock.sample_gate)={vdd} v(xdut.xstage.xclock.sample_delay1)=0
+ v(xdut.xstage.xclock.sample_delay2)={vdd} v(xdut.xstage.xclock.sample_delay3)=0
+ v(xdut.xstage.xclock.sample_ready)={vdd} v(xdut.xstage.xclock.sample_ready_n)=0
+ v(xdut.xstage.xclock.early_n)=0 v(xdut.xstage.xclock.early_delay)={vdd}
+ v(xdut.xstage.xclock.early_bar_n)={vdd} v(xdut.xstage.xclock.early_bar_delay)=0
+ v(xdut.xstage.xclock.p1_drive)=0 v(xdut.xstage.xclock.p1b_drive)={vdd}
+ v(xdut.xstage.xclock.p1b_sense)={vdd}
+ v(xdut.xstage.xclock.hold_gate)=0 v(xdut.xstage.xclock.hold_delay1)={vdd}
+ v(xdut.xstage.xclock.hold_delay2)=0 v(xdut.xstage.xclock.hold_delay3)={vdd}
+ v(xdut.xstage.xclock.hold_ready)=0 v(xdut.xstage.xclock.hold_ready_n)={vdd}
+ v(xdut.xstage.xclock.p2b_sense)=0
.ic v(xadc.sample)={vdd/2}

.control
set wr_singlescale
set wr_vecnames
save v(out) v(in) v(clk) v(vdd) v(vcm) v(xdut.xstage.p2) i(vdd)
tran 20p 5035n 0 50p
let vout = v(out)
let vin = v(in)
let vclk = v(clk)
let vsup = v(vdd)
let vp2 = v(xdut.xstage.p2)
let idd = -i(vdd)
wrdata stage.txt vout vin vclk vsup vp2 vcm idd
.endc
.end

Trisca supply rejection: input held, 10 mV tone on vdd, hold samples over a coherent record
.include spice/trisca.spice

* tone of 3 cycles in 32 samples at 10 MS/s (0.9375 MHz), recorded after four periods
.param tone=10m cycles=3 samples=32 warmup=4
.param period=100n ftone={cycles/(samples*period)}

* supply with the tone, which also feeds the reference current
vdd vdd 0 dc {vdd} sin({vdd} {tone} {ftone})
iref vdd iref dc 10u

* common-mode reference of the adc, ideal at its dc value
vcm_source vcm_ideal 0 {vdd/2}
rvcm vcm_ideal vcm 100
cvcm vcm 0 10p

* clock: high samples, low holds; the adc samples the hold just before clk rises
vclk clk_source 0 pulse({vdd} 0 50n 0.5n 0.5n 49.5n {period})
rclk clk_source clk 50

* input held at vcm + 0.1 V
vin in_source 0 {vdd/2+0.1}
rin in_source in 100

xdut vdd 0 in vcm out clk iref trisca

.nodeset v(out)={vdd/2} v(xdut.x)={vdd/2}

* adc sampling capacitor, 1 pF
xload out 0 cap_cmim w=25.8u l=25.8u

.control
set wr_singlescale
set wr_vecnames
save v(out) v(clk) v(vdd)
* a step limit of 200 ps gives the same tone as 50 ps within 0.01% in half the time
tran 50p 3605n 0 200p
let vout = v(out)
let vclk = v(clk)
let vsup = v(vdd)
wrdata psrr.txt vout vclk vsup
.endc
.end

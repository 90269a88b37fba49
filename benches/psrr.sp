Trisca supply rejection: input held, 10 mV tone on vdd, hold samples over a coherent record
.include spice/trisca.spice
.include benches/adc.spi

* tone of 3 cycles in 32 samples at 10 MS/s (0.9375 MHz), recorded after four periods
.param tone=10m cycles=3 samples=32 warmup=4
.param period=100n ftone={cycles/(samples*period)}

* supply with the tone, which also feeds the reference current
vdd vdd 0 dc {vdd} sin({vdd} {tone} {ftone})
iref vdd iref dc 10u

* clock: high samples, low holds
vclk clk_source 0 pulse({vdd} 0 50n 0.5n 0.5n 49.5n {period})
rclk clk_source clk 50

* the adc tracks from 5 ns after clk falls until clk rises, on a clean supply of its own
vadc vadc 0 {vdd}
vtrack track_source 0 pulse(0 {vdd} 55n 0.5n 0.5n 44.5n {period})
rtrack track_source track 50
vtrackb trackb_source 0 pulse({vdd} 0 55n 0.5n 0.5n 44.5n {period})
rtrackb trackb_source trackb 50

* input held at vcm + 0.1 V
vin in_source 0 {vdd/2+0.1}
rin in_source in 100

xdut vdd 0 in vcm out clk iref trisca
xadc out track trackb vadc 0 adc_load

* the unity-gain sampling loop needs a start near its solution for the operating point
.nodeset v(out)={vdd/2} v(xdut.x)={vdd/2}
.ic v(xadc.sample)={vdd/2}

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

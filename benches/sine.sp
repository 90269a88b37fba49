Trisca stage with a coherent sine: 0.5 Vpp output, 7 cycles in 64 samples at 10 MS/s, after four periods
.include spice/trisca.spice
.include benches/adc.spi

* supplies and bench reference
vdd vdd 0 {vdd}
vref vref 0 {vdd}
iref vref iref dc 10u

* clock: high samples, low holds
vclk clk_source 0 pulse({vdd} 0 70n 0.5n 0.5n 49.5n 100n)
rclk clk_source clk 50

* the adc tracks from 5 ns after clk falls until clk rises
vtrack track_source 0 pulse(0 {vdd} 75n 0.5n 0.5n 44.5n 100n)
rtrack track_source track 50
vtrackb trackb_source 0 pulse({vdd} 0 75n 0.5n 0.5n 44.5n 100n)
rtrackb trackb_source trackb 50

* input: vdd/2 + 0.125 V sin(2 pi 7/64 10 MHz t) through 100 ohm
vin in_source 0 sin({vdd/2} 0.125 1.09375meg)
rin in_source in 100

xdut vdd 0 in vcm out clk iref trisca
xadc out track trackb vdd 0 adc_load

* the unity-gain sampling loop needs a start near its solution for the operating point
.nodeset v(out)={vdd/2} v(xdut.x)={vdd/2}
.ic v(xadc.sample)={vdd/2}

.control
set wr_singlescale
set wr_vecnames
save v(out) v(clk) v(vdd) v(in) v(xadc.sample)
tran 20p 6875n 0 50p
let vout = v(out)
let vclk = v(clk)
let vsup = v(vdd)
let vin = v(in)
let vadc = v(xadc.sample)
wrdata sine.txt vout vclk vsup vin vadc
.endc
.end

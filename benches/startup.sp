Trisca start-up: supply and reference ramped in 1 us, clock running, input alternating
.include spice/trisca.spice

* supply and bench reference ramp together
vdd vdd 0 pwl(0 0 1u {vdd})
vref vref 0 pwl(0 0 1u {vdd})
iref vref iref pwl(0 0 1u 10u)

* references and clock follow the supply
bvcm vcm_ideal 0 v = v(vdd) / 2
rvcm vcm_ideal vcm 100
cvcm vcm 0 10p
vphase phase 0 pulse(1 0 70n 0.5n 0.5n 49.5n 100n)
bclk clk_source 0 v = v(vdd) * v(phase)
rclk clk_source clk 50

* input: the stage bench's two levels, changed 5 ns into each hold
vin in_source 0 pulse({vdd/2+0.1} {vdd/2-0.1} 75n 1n 1n 99n 200n)
rin in_source in 100

xdut vdd 0 in vcm out clk iref trisca
xload out 0 cap_cmim w=25.8u l=25.8u

.control
set wr_singlescale
set wr_vecnames
save v(out) v(in) v(clk) v(vdd) v(xdut.xstage.p2)
tran 50p 5020n 0 100p
let vout = v(out)
let vin = v(in)
let vclk = v(clk)
let vsup = v(vdd)
let vp2 = v(xdut.xstage.p2)
wrdata startup.txt vout vin vclk vsup vp2
.endc
.end

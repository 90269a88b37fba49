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
save v(out) v(in) v(clk) v(vdd) v(xdut.xstage.p1) v(xdut.xstage.p1e) v(xdut.xstage.p2)
tran 50p 5020n 0 100p

* clock levels at the operating point
let p1_level = v(xdut.xstage.p1)[0]
let p1e_level = v(xdut.xstage.p1e)[0]
let p2_level = v(xdut.xstage.p2)[0]
echo "startup operating point: p1 $&p1_level V, p1e $&p1e_level V, p2 $&p2_level V"
let band = 0.1 * v(vdd)[length(v(vdd)) - 1]
let vout = v(out)
let vin = v(in)
let vclk = v(clk)
let vsup = v(vdd)
let vp2 = v(xdut.xstage.p2)
if p1_level gt band or p1e_level gt band or p2_level gt band
  echo "startup: a clock phase is on with the supply off, no table written"
else
  wrdata startup.txt vout vin vclk vsup vp2
end
.endc
.end

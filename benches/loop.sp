Trisca loop gain in the hold and sampling phases, broken at the ota's inverting input
.include spice/trisca.spice

* supplies and bench reference
vdd vdd 0 {vdd}
vref vref 0 {vdd}
iref vref iref dc 10u

* common-mode reference and input at mid-rail
vcm_source vcm_ideal 0 {vdd/2}
rvcm vcm_ideal vcm 100
cvcm vcm 0 10p
vin in_source 0 {vdd/2}
rin in_source in 100

* static clock: low holds, high samples
vclk clk_source 0 0
rclk clk_source clk 50

xdut vdd 0 in vcm out clk iref x inn trisca_loop
xload out 0 cap_cmim w=25.8u l=25.8u

* loop break: series voltage and shunt current injection at x
vinj inn x dc 0 ac 0
iinj 0 x dc 0 ac 0

* x has no dc path in the hold phase; 1 GH to out closes the loop for the operating point
* and is open over the whole sweep (6 Tohm at 1 kHz)
ldc x out 1e9

.control
set wr_singlescale
set wr_vecnames
let supply = @vdd[dc]
set clock_high = $&supply

alter vclk dc = 0
alter vinj acmag = 1
alter iinj acmag = 0
ac dec 40 1k 10g
let vx_v_re = real(v(x))
let vx_v_im = imag(v(x))
let vinn_v_re = real(v(inn))
let vinn_v_im = imag(v(inn))
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 40 1k 10g
let vx_v_re = ac1.vx_v_re
let vx_v_im = ac1.vx_v_im
let vinn_v_re = ac1.vinn_v_re
let vinn_v_im = ac1.vinn_v_im
let iinj_i_re = real(v(x)) * 0 + 1
let iinj_i_im = real(v(x)) * 0
let ivinj_i_re = real(i(vinj))
let ivinj_i_im = imag(i(vinj))
wrdata loop_hold.txt vx_v_re vx_v_im vinn_v_re vinn_v_im iinj_i_re iinj_i_im ivinj_i_re ivinj_i_im

alter vclk dc = $clock_high
alter vinj acmag = 1
alter iinj acmag = 0
ac dec 40 1k 10g
let vx_v_re = real(v(x))
let vx_v_im = imag(v(x))
let vinn_v_re = real(v(inn))
let vinn_v_im = imag(v(inn))
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 40 1k 10g
let vx_v_re = ac3.vx_v_re
let vx_v_im = ac3.vx_v_im
let vinn_v_re = ac3.vinn_v_re
let vinn_v_im = ac3.vinn_v_im
let iinj_i_re = real(v(x)) * 0 + 1
let iinj_i_im = real(v(x)) * 0
let ivinj_i_re = real(i(vinj))
let ivinj_i_im = imag(i(vinj))
wrdata loop_sample.txt vx_v_re vx_v_im vinn_v_re vinn_v_im iinj_i_re iinj_i_im ivinj_i_re ivinj_i_im
.endc
.end

Trisca stage offset: two samples, each held for 250 ns into the adc's switched load
.include spice/trisca.spice
.include benches/adc.spi

* supplies and bench reference
vdd vdd 0 {vdd}
vref vref 0 {vdd}
iref vref iref dc 10u

* clock: high samples, low holds
vclk clk_source 0 pulse({vdd} 0 70n 0.5n 0.5n 249.5n 300n)
rclk clk_source clk 50

* the adc tracks from 5 ns after clk falls until clk rises
vtrack track_source 0 pulse(0 {vdd} 75n 0.5n 0.5n 244.5n 300n)
rtrack track_source track 50
vtrackb trackb_source 0 pulse({vdd} 0 75n 0.5n 0.5n 244.5n 300n)
rtrackb trackb_source trackb 50

* input: vdd/2 + 0.1 V for the first sample, vdd/2 - 0.1 V for the second
vin in_source 0 pwl(0 {vdd/2+0.1} 75n {vdd/2+0.1} 76n {vdd/2-0.1})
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
save v(out) v(in) v(clk) v(vdd) v(vcm) v(xdut.xstage.p2)
tran 20p 635n 0 50p
let vout = v(out)
let vin = v(in)
let vclk = v(clk)
let vsup = v(vdd)
let vp2 = v(xdut.xstage.p2)
wrdata stage_offset.txt vout vin vclk vsup vp2 vcm
.endc
.end

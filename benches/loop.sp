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
.param sampling=0
vclk clk_source 0 {sampling*vdd}
rclk clk_source clk 50

xdut vdd 0 in vcm out clk iref x inn trisca_loop
xload out 0 cap_cmim w=25.8u l=25.8u

* loop break: series voltage and shunt current injection at x
.param current=0
vinj inn x dc 0 ac {1-current}
iinj 0 x dc 0 ac {current}

* x has no dc path in the hold phase; 1 GH to out closes the loop for the operating point
* and is open over the whole sweep (6 Tohm at 1 kHz)
ldc x out 1e9

* clock generator started in the state of the phase under test
.nodeset v(xdut.p1)={sampling*vdd} v(xdut.p1b)={(1-sampling)*vdd}
+ v(xdut.p1e)={sampling*vdd} v(xdut.p1eb)={(1-sampling)*vdd}
+ v(xdut.p2)={(1-sampling)*vdd} v(xdut.p2b)={sampling*vdd}
+ v(xdut.xclock.clk_n)={(1-sampling)*vdd} v(xdut.xclock.clk_buffer)={sampling*vdd}
+ v(xdut.xclock.sample_gate)={sampling*vdd} v(xdut.xclock.sample_delay1)={(1-sampling)*vdd}
+ v(xdut.xclock.sample_delay2)={sampling*vdd} v(xdut.xclock.sample_delay3)={(1-sampling)*vdd}
+ v(xdut.xclock.sample_ready)={sampling*vdd} v(xdut.xclock.sample_ready_n)={(1-sampling)*vdd}
+ v(xdut.xclock.early_n)={(1-sampling)*vdd} v(xdut.xclock.early_delay)={sampling*vdd}
+ v(xdut.xclock.early_bar_n)={sampling*vdd} v(xdut.xclock.early_bar_delay)={(1-sampling)*vdd}
+ v(xdut.xclock.p1_drive)={(1-sampling)*vdd} v(xdut.xclock.p1b_drive)={sampling*vdd}
+ v(xdut.xclock.p1b_sense)={sampling*vdd}
+ v(xdut.xclock.hold_gate)={(1-sampling)*vdd} v(xdut.xclock.hold_delay1)={sampling*vdd}
+ v(xdut.xclock.hold_delay2)={(1-sampling)*vdd} v(xdut.xclock.hold_delay3)={sampling*vdd}
+ v(xdut.xclock.hold_ready)={(1-sampling)*vdd} v(xdut.xclock.hold_ready_n)={sampling*vdd}
+ v(xdut.xclock.p2b_sense)={(1-sampling)*vdd}

* the unity-gain loop and the plates start near their solution: with every leaf extracted the
* hold-phase operating point at tt otherwise failed through gmin and source stepping alike
.nodeset v(out)={vdd/2} v(x)={vdd/2} v(xdut.a)={vdd/2} v(xdut.b)={vdd/2} v(xdut.xswitches.zero)={vdd/2}

* bias lines near their ff_cold levels: without them the hold-phase operating point failed at
* ff_cold once the sampling switches had two gates, through gmin and source stepping alike
.nodeset v(iref)=0.3 v(xdut.xcore.vbn)=0.33 v(xdut.xcore.vbp)={vdd-0.42} v(xdut.xcore.vbpc)={vdd-0.55}
+ v(xdut.xcore.vbnc)=0.41 v(xdut.xcore.vbnb)=0.28 v(xdut.vcmi)=0.58

.control
set wr_singlescale
set wr_vecnames
let supply = @vdd[dc]

foreach sampling 0 1
  if $sampling eq 0
    set phase = hold
  else
    set phase = sample
  end
  unset wrong_state
  alterparam sampling = $sampling

  foreach current 0 1
    alterparam current = $current

    * clock levels at the operating point
    * every op and ac starts from a fresh reset, because an operating point computed after
    * another analysis can fail or land elsewhere. the ac then repeats the op checked here.
    reset
    op
    let p1_level = v(xdut.p1)
    let p1e_level = v(xdut.p1e)
    let p2_level = v(xdut.p2)
    echo "loop $phase, run $current: p1 $&p1_level V, p1e $&p1e_level V, p2 $&p2_level V"
    let sample_level = $sampling * supply
    let hold_level = (1 - $sampling) * supply
    let band = 0.1 * supply
    if abs(p1_level - sample_level) gt band or abs(p1e_level - sample_level) gt band or abs(p2_level - hold_level) gt band
      echo "loop $phase: clock phases not in the $phase state, no table written"
      set wrong_state
    end

    reset
    ac dec 40 1k 10g
    if $current eq 0
      set voltage_run = $curplot
      let vx_v_re = real(v(x))
      let vx_v_im = imag(v(x))
      let vinn_v_re = real(v(inn))
      let vinn_v_im = imag(v(inn))
    end
  end

  * tian table from the voltage and current runs
  let vx_v_re = {$voltage_run}.vx_v_re
  let vx_v_im = {$voltage_run}.vx_v_im
  let vinn_v_re = {$voltage_run}.vinn_v_re
  let vinn_v_im = {$voltage_run}.vinn_v_im
  let iinj_i_re = real(v(x)) * 0 + 1
  let iinj_i_im = real(v(x)) * 0
  let ivinj_i_re = real(i(vinj))
  let ivinj_i_im = imag(i(vinj))
  if $?wrong_state eq 0
    wrdata loop_{$phase}.txt vx_v_re vx_v_im vinn_v_re vinn_v_im iinj_i_re iinj_i_im ivinj_i_re ivinj_i_im
  end
end
.endc
.end

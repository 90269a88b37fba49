clkgen bench, clock generator loaded by the stage's switches

.include spice/trisca.spice

* supplies
Vgen vdd 0 {vdd}
Vswitch vdd_switch 0 {vdd}
Vmid mid 0 {vdd/2}

* bench clock, 10 MS/s through 50 ohm
Vclock clock_source 0 pulse(0 {vdd} 10n 0.5n 0.5n 49.5n 100n)
Rclock clock_source clk 50

Xgen vdd 0 clk p1 p1b p1e p1eb p2 p2b clkgen

Xswitches vdd_switch 0 in vcm out x a b p1 p1b p1e p1eb p2 p2b trisca_switches

* switch terminals near mid-rail
Xtie_in in mid 0 rppd w=1u l=4u
Xtie_a a mid 0 rppd w=1u l=4u
Xtie_b b mid 0 rppd w=1u l=4u
Xtie_x x mid 0 rppd w=1u l=4u
Xtie_out out mid 0 rppd w=1u l=4u
Xtie_vcm vcm mid 0 rppd w=1u l=4u

* start the tie nets near mid-rail, because the kit's rppd turns to NaN in gmin stepping at ss_cold
.nodeset v(in)={vdd/2} v(a)={vdd/2} v(b)={vdd/2} v(x)={vdd/2} v(out)={vdd/2} v(vcm)={vdd/2}

* start the generator in the hold state, because the clock starts low
.nodeset v(p1)=0 v(p1b)={vdd} v(p1e)=0 v(p1eb)={vdd} v(p2)={vdd} v(p2b)=0
+ v(xgen.clk_n)={vdd} v(xgen.clk_buffer)=0
+ v(xgen.sample_gate)=0 v(xgen.sample_delay1)={vdd} v(xgen.sample_delay2)=0 v(xgen.sample_delay3)={vdd}
+ v(xgen.sample_ready)=0 v(xgen.sample_ready_n)={vdd}
+ v(xgen.early_n)={vdd} v(xgen.early_delay)=0 v(xgen.early_bar_n)=0 v(xgen.early_bar_delay)={vdd}
+ v(xgen.p1_drive)={vdd} v(xgen.p1b_drive)=0 v(xgen.p1b_sense)=0
+ v(xgen.hold_gate)={vdd} v(xgen.hold_delay1)=0 v(xgen.hold_delay2)={vdd} v(xgen.hold_delay3)=0
+ v(xgen.hold_ready)={vdd} v(xgen.hold_ready_n)=0 v(xgen.p2b_sense)={vdd}

.save v(p1) v(p1b) v(p1e) v(p1eb) v(p2) v(p2b) v(vdd) v(clk) i(Vgen)
.tran 10p 510n 0 20p

.control
run

* clock levels at the operating point
let p1_level = v(p1)[0]
let p1e_level = v(p1e)[0]
let p2_level = v(p2)[0]
echo "clkgen operating point: p1 $&p1_level V, p1e $&p1e_level V, p2 $&p2_level V"
let band = 0.1 * v(vdd)[0]
if p1_level gt band or p1e_level gt band or abs(p2_level - v(vdd)[0]) gt band
  echo "clkgen: phases not in the hold state at the operating point, no tables written"
else
  wrdata clkgen_phases.dat v(p1) v(p1b) v(p1e) v(p1eb) v(p2) v(p2b)
  wrdata clkgen_supply.dat i(Vgen) v(vdd) v(clk)
end
.endc

.end

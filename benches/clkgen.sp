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

Xswitches vdd_switch 0 in vcm out x a b vcmi p1 p1b p1e p1eb p2 p2b trisca_switches

* switch terminals near mid-rail
Xtie_in in mid 0 rppd w=1u l=4u
Xtie_a a mid 0 rppd w=1u l=4u
Xtie_b b mid 0 rppd w=1u l=4u
Xtie_x x mid 0 rppd w=1u l=4u
Xtie_out out mid 0 rppd w=1u l=4u
Xtie_vcm vcm mid 0 rppd w=1u l=4u
Xtie_vcmi vcmi mid 0 rppd w=1u l=4u

* start the tie nets near mid-rail, because the kit's rppd turns to NaN in gmin stepping at ss_cold
.nodeset v(in)={vdd/2} v(a)={vdd/2} v(b)={vdd/2} v(x)={vdd/2} v(out)={vdd/2} v(vcm)={vdd/2} v(vcmi)={vdd/2}

.save v(p1) v(p1b) v(p1e) v(p1eb) v(p2) v(p2b) v(vdd) i(Vgen)
.tran 10p 510n 0 20p

.control
run
wrdata clkgen_phases.dat v(p1) v(p1b) v(p1e) v(p1eb) v(p2) v(p2b)
wrdata clkgen_supply.dat i(Vgen) v(vdd)
.endc

.end

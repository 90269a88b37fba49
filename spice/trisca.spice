.subckt trisca vdd vss in vcm out clk iref
xstage vdd vss in vcm out clk iref x x trisca_loop
.ends trisca

* the stage with the ota's inverting input brought out as inn, where the loop bench breaks the loop
.subckt trisca_loop vdd vss in vcm out clk iref x inn
xclock vdd vss clk p1 p1b p1e p1eb p2 p2b clkgen
xcore vdd vss vcmi inn out iref vcmi ota_core
xcaps x a b vss caps
xswitches vdd vss in vcm out x a b p1 p1b p1e p1eb p2 p2b trisca_switches

* routes between the drawn blocks, estimated until this level is drawn
* each is about 100 um of Metal2 or Metal3 at some 0.2 fF/um with its neighbours; x runs from the
* capacitors' top plates to the core's inn and the t-switch, a and b from the bottom plates to the
* sampling and hold switches, out from the core to the hold switch, the t-switch and the port
xroute_x x vss cparasitic C=20f
xroute_a a vss cparasitic C=20f
xroute_b b vss cparasitic C=20f
xroute_out out vss cparasitic C=20f
.ends trisca_loop

* the switches, which the clkgen bench also loads the phases with
.subckt trisca_switches vdd vss in vcm out x a b p1 p1b p1e p1eb p2 p2b

* sampling, with x released first
xsample_a in a p1 p1b vdd vss trisca_sample
xsample_b in b p1 p1b vdd vss trisca_sample

* x to out as a t-switch
* the wells of the gate on x and of its dummy sit on vcm, where the middle node also sits in the
* hold, so the junctions on x see at most vcm - vcmi (0.13 v) while the stage holds; wells on the
* middle node stepped from vcmi to vcm at every hold start, and the junctions on x passed on a
* charge that followed vcm - vcmi over the corners (stage offset -1.95 to +1.66 mV when drawn)
* only the gate on x opens with p1e: the gate on out stays closed until p1, so the ota holds the
* middle node while x is released, and out's own kick never reaches x; the dummy on x takes back
* the charge that the gate on x leaves there, which the auto-zero cannot remove
xzero_x x zero p1e p1eb vcm vss tgate_x
xzero_dummy x p1eb p1e vcm vss tgate_dummy
xzero_out zero out p1 p1b vdd vss tgate
xzero_tie zero vcm p2 p2b vdd vss tgate

* hold
xhold_a a vcm p2 p2b vdd vss tgate
xhold_b b out p2 p2b vdd vss tgate

* phase lines from the clock generator, estimated as above; p1e and p1eb drive only the t-switch
* beside x, so their lines are about half as long
xroute_p1 p1 vss cparasitic C=20f
xroute_p1b p1b vss cparasitic C=20f
xroute_p1e p1e vss cparasitic C=10f
xroute_p1eb p1eb vss cparasitic C=10f
xroute_p2 p2 vss cparasitic C=20f
xroute_p2b p2b vss cparasitic C=20f
.ends trisca_switches

* one sampling switch: two gates in parallel
* a single gate's on-resistance, 126 to 400 ohm over the input range at ss_cold, set the stage's
* second harmonic at 65 dB against the 60 dB sfdr row; two halve its spread
.subckt trisca_sample a b on onb vdd vss
xfirst a b on onb vdd vss tgate
xsecond a b on onb vdd vss tgate
.ends trisca_sample

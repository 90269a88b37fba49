* trisca: flip-around gain-of-two sampling stage
* p1: in samples on both capacitors while the ota, in unity gain on x, stores its offset
* p2: cf flips across the ota and cs returns to vcm, so out = 2 in - vcm

.subckt trisca vdd vss in vcm out clk iref
xstage vdd vss in vcm out clk iref x x trisca_loop
.ends trisca

* same stage with the ota's inverting input brought out as inn, so that a bench can break the loop there
.subckt trisca_loop vdd vss in vcm out clk iref x inn
xclock vdd vss clk p1 p1b p1e p1eb p2 p2b clkgen
xcore vdd vss vcmi inn out iref vcmi ota_core
xcaps x a b vss caps

* sampling
xsample_a in a p1 p1b vdd vss tgate
xsample_b in b p1 p1b vdd vss tgate
xzero x out p1e p1eb vdd vss tgate

* hold
xhold_a a vcm p2 p2b vdd vss tgate
xhold_b b out p2 p2b vdd vss tgate
.ends trisca_loop

# Design failures

Each entry names what failed, why, and what changed.

## Transmission gate too resistive at ss_cold

The first tgate sizing (NMOS 20 um, PMOS 36 um) measured 506 ohm at mid-rail at ss_cold in benches/tgate_ron.sp, over the 500 ohm budget of the hold-phase switches. A conductance estimate from a 1 mV operating point had been optimistic. Both devices were widened by 20%, which gives 400 ohm.

## tgate_ron bench arithmetic

ngspice control blocks have no `sum()`, and `echo` does not evaluate inline expressions. The bench counts points with `mean * length` and sets each printed value with `let` first.

## Settling window included the end of the hold

settle_ns first failed on every hold, although the error 40 ns in was small, because the window ran to the vdd/2 crossing of p2, where the opening hold switch already disturbs the output. The window now ends 1 ns before that crossing, the same instant at which the hold output is sampled for the gain.

## Operating points of the loop and stage benches

With the clock static low, the summing node x has no DC path, and the first loop bench closed it with 1 Tohm from x to out. The operating point then failed at tt, ss_cold and ff_cold (gmin and source stepping both failed, and the transient fallback stopped on a too small time step). A 1 GH inductor from x to out closes the loop at DC and is open over the whole AC sweep, and every corner now converges. The stage bench, which starts in the sampling phase, converged at ss_cold only through ngspice's transient fallback. A nodeset of vdd/2 on out and x gives it a direct operating point.

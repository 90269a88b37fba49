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

## OTA first cut short of gain

The first OTA (M1/M2 at L = 0.5 um, M5 to M8 at 1 to 1.5 um, M9/M10 at 1 um) reached 41.1 to 49.7 dB of gain_min_db over the five corners in the ota_dc bench, against the 60 dB row. The kit's low-voltage NMOS has a gm/gds of only about 20 at L = 0.5 um and 25 at 1 um at an inversion coefficient near 1 and 0.3 V across it (`make characterise`), so the NMOS side of the output resistance is about 200 kohm. At ss_hot M6 (low end) and M4 (high end) also sit just inside triode. This is attempt 1 on the dc_gain row.

## Reference mirror Early effect

The bias generator's NMOS reference mirror has an Early voltage of only about 2 V, so the first M9/M10 carried 266 uA instead of 240 uA. The mirror output device was narrowed to 14.5 um.

## ota_dc bench

The first servo gain of 1000 let the operating point converge to a railed solution, and a gain of 10 now sets each output level within 0.3 mV (the bench checks it to 1 mV). A test of `$curplot ne const` in the control block is read as a vector comparison, so no point was counted until it was replaced by `strcmp`.

## Operating point of a capacitor-only node

In a loop deck the replica node had only capacitors, so ngspice's operating point silently fell back to a transient one and the output sat far from its level. A DC path of 1 Gohm fixed it.

## Clock generator start at ss_cold

The clkgen bench's operating point failed at ss_cold, because the kit's rppd model returns NaN during gmin stepping when the tie nets start far from mid-rail. A nodeset of vdd/2 on the tie nets fixed it. The first delay stages (L = 1 um) also gave a lead of only 0.24 ns at ff_cold, and lengthening them to 1.8 um (gap) and 1.2 um (lead) gave 0.50 ns.

## Slow settling tail from vbp

With the first OTA the stage missed settle at tt (0.82 mV in the stage bench), and the 10 MS/s holds never came within 0.4 mV of the 1 us hold's final value. The folding nodes kick vbp at every hold start, and vbp recovers over 100 to 200 ns on the large gates of M9 and M10. The branches that make vbn, vbnc and vcmi took their gate from vbp, and vcmi follows vbp with a gain of about −2.5, so vcmi still moved by 0.24 mV between 40 ns and the end of a long hold. That appears at the output about twice over. A separate 10 uA PMOS diode (net vbp_quiet) now feeds only those three branches, which alone brought the error at tt to 0.076 mV. vbnc was also kicked by about 20 mV through the Cgd of M6 and recovered too slowly, so its branch current was raised from 10 to 40 uA.

## Long cascodes and the casc5 pole

Lengthening M5/M6 to 2 um for gain put a pole of about 25 ns on casc5, because M5 sits in triode and its gate area is large. Settling at ff_hot then failed (0.58 mV). M5/M6 went back to 1.2 um in the unboosted design, and to 0.5 um once the boosters carried the gain (entry "DC gain of the classic folded cascode at 1.2 V" below).

## DC gain of the classic folded cascode at 1.2 V

The locked row asks for 60 dB over the whole 0.5 Vpp range at every corner. The first cut and six later attempts (the first of them a bias change only, the others resizings of the lecture's topology within the budgets of the architecture) are recorded below as gain_min_db at tt, ss_hot, ss_cold, ff_cold and ff_hot. Attempts 1 to 4 come from copies of the ota_dc bench run in plain ngspice, and attempts 5 and 6 from `signoff sim signoff/trisca.toml ota_dc --corner C --schematic`.

| Attempt | Change | gain_min_db | Stage at tt (settle_err_mv, gain_err_pct) |
|---|---|---|---|
| 0 | first cut | 46.8, 41.1, 46.9, 49.7, 46.7 | 0.82, 0.64 |
| 1 | quiet bias line only | 46.8, 41.1, 46.9, 49.7, 46.7 | 0.076, 0.80 |
| 2 | M1 60/0.5, I9 200 uA, M6 L = 2 um | 52.3, 45.3, 52.7, not measured, not measured | 0.017, 0.449 |
| 3 | tail 160 uA, M1 50/0.25, mirror L = 0.5 um | 50.3, 43.9, 50.9, not measured, not measured | 0.086, 0.577 |
| 4 | currents halved, M1 30/0.25, M6 L = 2 um | 52.0, 44.9, 52.4, 55.3, 51.8 | 0.010, 0.436 |
| 5 | as 4 with M1 24/0.25 | 51.5, 44.5, 51.8, 54.7, 51.3 | 0.039, 0.462 |
| 6 | M5/M6 back to 1.2 um (committed) | 51.2, 44.3, 51.5, 54.4, 51.0 | 0.042, 0.465 |

Attempt 2 left 51.8 degrees of phase margin in the sampling loop at ff_hot, attempt 4 lost its loop operating point at tt, and attempt 5 missed settle at ff_hot.

Why the committed design stops near 53 dB, from an operating point of the ota_dc deck at tt with the output at vdd/2 (schematic, plain ngspice on the netlist that signoff builds; the bench itself reads gain_mid_db = 53.5 dB there): gm1 is 1.05 mS. The NMOS side of the output is (gm6 + gmb6)/gds6 = 32.5 times ro8 = 18.9 kohm, about 0.61 Mohm; the PMOS side is (gm4 + gmb4)/gds4 = 133 times ro10 ∥ ro2 = 12.5 kohm, about 1.66 Mohm. The output resistance is about 0.45 Mohm and gm1 times it gives 53.4 dB. 60 dB needs 0.96 Mohm. With the PMOS side as it is, the NMOS side would need 2.3 Mohm, so the product of the intrinsic gains of M6 and M8 would have to rise from about 750 to about 2800; even an ideal PMOS side leaves about 1200 to reach. The kit's NMOS reaches an intrinsic gain of 31 at L = 2 um and 49 at 10 um (`make characterise`), so M6 and M8 would need several micrometres, and at 2 um the gate of M5 already put a slow pole on casc5 that cost settling at ff_hot. At the range ends at ss_hot, M6 (at 0.32 V) and M4 (at 0.82 V) sit about 13 mV inside triode in every attempt, because two stacked devices at an inversion coefficient of 1 or less need about 0.32 V at 85 C. The row stays unmet with its best figure in signoff/pending. Reaching it needs a change of architecture, such as gain-boosted cascodes, which would first go through a design review.

The change was made: M4 and M6 are now regulated by the boosters boostn and boostp, and the ota_dc bench reads 84.7 to 95.1 dB at the worst point of the range over the five corners (schematic, `signoff sim signoff/trisca.toml ota_dc --corner C --schematic` on the balanced bias of the entry "Cascode margins after boosting"). The row is met, and so are function and startup at ss_hot.

An earlier version of this note gave 34 for gm6/gds6, 17.9 kohm for ro8 and 1.4 Mohm for the PMOS side, figures that the operating point above does not reproduce; they are replaced by it.

## ota_dc false operating point

With wider input pairs or less current in M10, the ota_dc servo drove inn to about −8 V and ngspice settled on a false state with the output near 0 V, held by the gate tunnelling current of M2, so the bench printed no gain. The servo output is now limited to the supply range.

## Operating points at ss_cold

At ss_cold the stage, loop and startup benches reached their operating point only through ngspice's transient fallback, because nodes that only off devices touch (the inner nodes of the clock generator's stacks, and every switch node at zero supply) are nearly floating at −40 C. Every simulation now runs with rshunt = 1 Tohm from each node to ground, which is negligible beside any impedance in the stage, and the stage bench converges directly at every corner. The loop, startup and clkgen benches at ss_cold still reach their operating point through the transient fallback, which signoff reports as a note. None of these circuits holds state that the fallback could leave undecided.

## Long-hold drift in the settling figure

The output drifts through the 1 us holds of the stage bench, by about 0.28 mV/us downward at both levels at ff_hot (stage bench, `signoff sim signoff/trisca.toml stage --corner ff_hot`, schematic), from leakage into x. settle_err_mv and settle_ns take the end of that hold as the final value, as the stage bench defines them, so the drift enters both: at ff_hot nearly all of the 0.288 mV and about 3 ns of the 31.9 ns. Here the drift adds to the figures, but a drift back towards the side from which the output settles would subtract from them and could hide a real error. Fix: settle_err_mv also measures the distance from a line fitted to the last 400 ns of the long hold, taken back to 40 ns, and keeps the larger of the two, which never reads lower than before. In the CI run of that change (schematic) it raised ss_cold from 0.058 to 0.071 mV and ff_cold from 0.039 to 0.043 mV, where the drift had hidden part of the error, and left ff_hot at 0.288 mV; the stage bench also prints settle_line_ns, the settling time against that line (28.9 ns at ff_hot), which no row reads. Tests feed a known exponential with a drift of 0.3 mV/us in each direction. The drift itself is not fixed: it is about 0.014 mV over a 50 ns hold in use.

## Leakage into the summing node

The hold-phase drift of 0.27 mV/us at ff_hot came from the open x-to-out transmission gate. An operating point of one tgate at ff_hot, off, with its well at vdd, x at 0.55 V and the far side at 0.43, 0.55 and 0.83 V, puts 0.249 nA into x whatever the far side's level (revision 4c71d5e), so the channel is not the path. Most of it comes from the PMOS's n-well through the junction on x, and the rest from its gate by tunnelling. The x switch is now a T-switch: the gate on x has its well on the middle node, and a third gate ties that node to a mid-rail reference during the hold, so the junction on x sits near zero bias. What remains (mostly the gate tunnelling of the PMOS on x) is printed by the stage bench as drift_mv_us at every corner, for the model.

The tie first went to vcmi, which x follows exactly. The crossing runs then missed the settle row at ss and −40 C with a 1.26 V supply (0.456 mV, settle_ns 41.2 ns, crossing runs at revision 34bfb09 in doc/crossings.md): the middle node's charge, dumped on vcmi at every hold start, pulled the OTA's input reference 8 mV low, and it recovered with a time constant of about 8 ns. The tie now goes to vcm, the ADC's reference, which the benches drive through 100 ohm with 10 pF at the port. That corner then read 0.021 mV and 21.4 ns (doc/crossings.md). vcm differs from x by up to about 0.1 V, so the junction on x is no longer at zero bias and the drift at ff_hot rose from 0.073 to 0.10 mV/us, still well under the first cut's 0.27 mV/us. The crossing corner is kept as a corner of the sign-off (ss_cold_hv). The two added gates also load p1e, p1eb, p2 and p2b, and the clkgen bench now loads the phases with the stage's own switch subcircuit.

## PMOS current density against finger width

A booster folding source of 112 um in four fingers carried 9.8 uA at the bias that gives the 506 um folding sources 124 uA. At tt with vbp = 0.766 V, the kit's sg13_lv_pmos model gives about 0.43 uA/um up to 12 um a finger, 0.31 uA/um at 20 um, 0.24 at 22 um and 0.14 at 25 um. Every PMOS that mirrors vbp or vbp_quiet (the folding sources, the bias branches and the boosters' tails and sources) is therefore drawn with 22 um fingers, so that the ratios hold wherever the model puts the density. New PMOS devices outside those mirrors stay at 10 um a finger or less.

## First boostp collapsed

The first boostp took 60 uA in its tail from vbn against 2 x 25 uA from its folding sources, because the tail had been sized from the density of XMDN per micrometre of width rather than per square. The fold nodes fell to the tail's source node and the gate of M4 sat at 0 V at every corner. The tail is now 11.4 um, which carries 35 uA at tt.

## Booster loops ringing

With no compensation, boostn's own loop had 37 to 44 degrees of phase margin and boostp's 3 to 22 degrees (boost bench on the boosters without compensation), and the stage output rang at about 180 MHz through the gate of M4 for more than 100 ns after each step. Each booster now has a cap_cmim from its output to the rail that its cascode's source is referred to (0.3 pF in boostn, 0.5 pF in boostp), which brings the crossovers to 44 to 110 MHz. boostp's simple NMOS mirror then gave only 31 to 38 dB at 12 uA, under the 34 dB floor at tt and ss_hot, so its mirror became a high-swing cascode mirror biased from vbnc, which gives 49 to 55 dB. The boost bench's rows (boost_pm at least 60 degrees, boost_gain at least 34 dB) now stand in signoff/trisca.toml.

## Cascode margins after boosting

boostn holds casc6 at casc5, and casc5 can rise no higher than the gate of M7 less the drop across M5, which sits in triode. The gate of M7 is only 0.17 V at ff_hot and 0.25 V at ss_hot, so M5 and M7 cannot both saturate at ff_hot, and at ss_hot the two output stacks have about 30 mV (NMOS) and 25 mV (PMOS) of saturation margin in all at the range ends. With the first cut's XMBNC and XMBPC, M8 sat at 1 mV and M4 at −10 mV at ss_hot. XMBNC is now 7 um and XMBPC 2.7 um, which splits the margin: M6 16 mV and M8 14 mV, M4 13 mV and M10 12 mV at ss_hot, with M8 at −6 mV at ff_hot (ota_dc bench, schematic). 30 mV for M8 and M10 alone would have left M4 and M6 in triode at the range ends at ss_hot. The gain was met with more than 24 dB to spare, so the split was taken. It is still the design; the entry "Saturation margins at the range ends" below records the resizes that aimed at 20 mV on every device.

## Operating points of the benches around the boosted OTA

With the boosters in place the loop bench failed at tt with "Transient op failed, timestep too small" on its second AC analysis. Each `ac` recomputes the operating point from what the previous analysis left behind, and the boosted OTA never converges by direct Newton iteration, so the fallbacks could fail, or land on another operating point than the one of the other half of the Tian table. Every operating point and AC analysis of the loop bench now starts from a `reset`, with nodesets that put the clock generator in the state of the phase under test, and an `op` before each `ac` checks p1, p1e and p2 against 10% of vdd and writes no table when they are wrong. The clkgen and startup benches check the same levels at the first point of their transients, and the clkgen bench now reaches its operating point directly at every corner. The loop bench still needs gmin or source stepping at every corner and the startup bench at every corner but ff_hot, though neither falls back to a transient operating point; nodesets inside ota_core were not added. The stage and stage_offset benches, whose clock starts high, reach their operating point through gmin stepping at tt, ss_hot and the fast corners, and through source stepping at ss_cold and ss_cold_hv, where gmin stepping fails (stage_offset bench, revision 2b16b6c). Nodesets on the clock generator's nodes and the bias lines did not make it direct in a copy of the stage_offset deck at ss_cold with op in place of tran, and neither did the clock generator's alone. Every one of the 30 mismatch samples of the stage_offset bench at tt converged in CI's run (row stage_offset_sigma).

## Boost bench and ngspice's exit status

The boost bench trusted ngspice's exit status alone. ngspice exits 0 after an error inside a control block (a vector that does not exist, an analysis that stops), so a run that failed halfway could only be caught later, by a missing column. The bench now also fails any run whose log holds the word error, and a test feeds it such logs.

## Floating tie strips in the first two-column core

The first draw of the two-column core passed nothing: Magic's extraction of it wrote its .ext file in a second and then did not finish ext2spice within 11 minutes, with an infinite capacitance between each NWell and vdd and on vss. A net probe of the GDS with the klayout module and Magic's `select net` on a tie strip showed why: each tie strip's Metal1 stopped 0.05 um short of the Metal1 bridge that joins it to its supply trunk, because the strip's metal is drawn 0.05 um inside the diffusion and the bridge started at the diffusion's edge. Every well and tie strip floated. The bridges now reach 0.5 um into the strips; extraction takes about a second, and DRC and LVS of ota_core pass.

## boostp's loop on the drawn core

With estimated wire loads taken out and the core drawn in one column, boostp's own loop fell to 56 degrees at tt (boost bench, extracted core; the schematic without wire loads read 67.8). Redrawing in two columns round a channel of trunks halved the wiring on the boosters' nodes and gave 59.5 degrees at tt and 53.5 at ff_cold. Runs of the boost bench on the extracted netlist with the capacitors of chosen nets removed showed where the phase went, at tt: boostp's folding nodes (57 and 59 fF of wiring each) took 6 degrees, the OTA's fold1 and fold2 (182 and 176 fF) 3 degrees, and the gate of M4 (49 fF) none. The folding nodes' pole is the transconductance of boostp's cascodes over that capacitance, and the cascodes carried only 7 uA.

A larger compensation capacitor alone (0.73 pF) met the row (62.5 degrees at ff_cold) but cut boostp's unity-gain frequency to 52 MHz at ff_hot, and the stage's settle_ns there rose from 18.7 to 29.6 ns through the slow doublet. Instead, boostp's folding sources went from 5 to 7 fingers (34 uA) and its cascodes from 2 to 5 fingers at the same density (17 uA), with the mirror doubled to match, and the capacitor went to 0.6 pF. On the extracted core boostp then reads 62.3 degrees at ff_cold and 62.5 at ff_hot with unity-gain frequencies of 54 to 94 MHz, and settle_ns at ff_hot is 20.5 ns (boost and stage benches, this revision). The cost is 20 uA (idd_ma 0.524 at ff_hot, against 0.503 on the schematic before) and about 4 dB of boostp's own gain, which now reads 45.6 to 51.2 dB over the corners, still above the 34 dB floor.

## A committed symbol deleted by make

A rebuild of the netlists after a comment in boostn.cir changed made xschem/ota.sym vanish from the working tree, so the schematic generator's test failed. make had remade ota.sym through the pattern rule chain from ota.cir to build/xschem/ota.spice, took it for an intermediate file, and deleted it afterwards. The leaves' .sch and .sym files were then marked secondary in the Makefile. Since the schematics were redrawn by hand and became the source, no rule makes them any more.

## Sampling switches and the model's SFDR at ss_cold

The first run of the model bench on the extracted core gave an sfdr of 65.4 dB at ss_cold, all of it second harmonic (−65.4 dBc), with 81 dB or more at the other corners. One transmission gate's on-resistance rises from 126 ohm at the bottom of the input range to 400 ohm near 0.64 V at ss_cold and 1.14 V, so the sampled value lags the input by a signal-dependent 0.1 to 0.4 ns. That stands within 6 dB of the 60 dB row. Each sampling switch is now two gates in parallel (trisca_sample in spice/trisca.spice), which halves the spread and gives 71.4 dB at ss_cold (model bench, extracted core). The clock generator drives the extra gates with 0.83 ns of gap and 0.51 ns of lead left at ff_cold (clkgen bench, schematic).

## Open-loop fit order and the model's settling time

The first model of the hold phase fitted the OTA's open-loop response with four poles and three zeros, which follows the simulation within 3%. Its settling time at tt was 15.3 ns against the stage transient's 20.9 ns. A fit with one pole and one zero more follows within 0.3% and gives 18.4 ns, and the numerical step response of the measured A(f) itself gives 17.8 ns. The difference lies in a doublet near 30 MHz whose residue is about 1% of the step, which the lower order missed. The model now takes the lowest order that stays within 1% of the simulation up to ten times the unity-gain frequency with a stable loop, and fails when none of up to seven poles does. With the input pair's large-signal current as the slewing limit, it settles 0.9 to 2.9 ns before the transistor stage over the corners (model bench, extracted core).

## Loop bench operating point at ff_cold

The first CI run after the sampling switches went to two gates failed the loop bench at ff_cold: the hold-phase operating point failed through direct iteration, gmin stepping, source stepping and the transient fallback alike ("trouble with node iref"), so pm and pm_sample printed nothing. A longer iteration limit (itl1 = 1000) did not help. Nodesets on the bias lines near their ff_cold levels (iref, vbn, vbp, vbpc, vbnc, vbnb and vcmi) let the operating point converge in about 3 s, and the loop bench now carries them. pm at ff_cold then reads 72.2 degrees and pm_sample 68.4 on the extracted core, and 74.2 and 71.2 on the schematic (loop bench at ff_cold).

## Clock generator fault after the schematics were redrawn

The same CI run found that the planted clock generator fault no longer applied: its patch edited the schematic generator's source, which the hand-drawn schematics retired. The patch now moves the four feedback labels of the hold-phase gate in xschem/clkgen.sch from p1 and p1b_sense to sample_gate, which gives the same netlist as before.

## Saturation margins at the range ends

The margins bench now prints |vds| − |vdsat| of every device of the signal path, worst finger, at both ends of the output range. The bias-only split of the entry "Cascode margins after boosting" left several devices inside triode or under 20 mV at some corner: M7 and M8 at ff_hot, M9 and M10 at every 1.14 V corner, boostn's XCASC2 at ff_hot and boostp's XMIRROR1 at ss_cold. Each attempt below gives the lowest margin of the signal path in mV (the device in parentheses), with M5 and boostp's XMCASC1 left out because they work in triode by design (margins bench, `signoff sim signoff/trisca.toml margins --corner C --schematic`; attempt 3 also on the extracted core, with the same figures to 0.1 mV).

| Attempt | Change | tt | ss_hot | ss_cold | ff_cold | ff_hot | ss_cold_hv |
|---|---|---|---|---|---|---|---|
| 0 | design of ad895d9 | 14.4 (M7) | 11.0 (M9) | 4.8 (XMIRROR1) | 17.1 (M7) | −14.8 (XCASC2) | 9.8 (XMIRROR1) |
| 1 | M4 240/0.25, M6 66/0.3, M7 and M8 96/0.3 um; every mirror of vbp at two thirds of its density (XMDP 132 um, M9 and M10 748 um, boostn's tail 198 um, boostp's sources 242 um); boostp's XMCASC1/2 36 um, boostn's XCASC1/2 8 um | 23.0 (M7) | 17.7 (M9) | 17.7 (M7) | 22.0 (M7) | 3.0 (M7) | 20.3 (M7) |
| 2 | as 1 with M6 132/0.2 and M7, M8 96/0.15 um; XMBNC2 (1.5/0.2 um) beside XMBNC (5.1/1.2 um); XMBPC 2.6 um; boostn's XCASC1/2 10 um | 23.6 (M7) | 18.1 (M6) | 21.8 (M9) | 22.7 (M7) | 17.3 (M7) | 25.6 (M9) |
| 3 | as 2 with M5 55/0.3 um and XMBNC 4.2 um | 21.9 (M7) | 19.05 (M6) | 21.8 (M7) | 19.6 (M7) | 19.8 (M7) | 24.6 (M7) |

The two stacks at the range ends are limited by vdsat alone. At ss_hot the model gives an NMOS or PMOS device about 0.13 V of vdsat at 85 C however wide it is drawn, so the 0.32 V that each stack has at 1.14 V leaves about 50 mV for both of its devices together. Attempt 1 took the PMOS stack there: M10's vdsat is set by the density of the vbp line, so every mirror of vbp was widened by half at an unchanged current, and M4 was tripled. The split between M4 and M10 then follows vbpc over the corners within a few mV, and XMBPC at 2.6 um gives M4 23.8 mV and M10 21.9 mV at ss_hot.

The NMOS stack is harder, because casc5 (which boostn copies to casc6) must fall inside that 50 mV window at ss_hot and still clear M7's vdsat by 20 mV at the other corners. Three effects moved it out of the window. With L = 1.2 um the mirror's gate sat only 22 mV above M7's vdsat at ff_hot, so M5 went deep into triode and casc5 could not rise; the shorter channel of attempt 2 raises the threshold (the reverse short-channel effect) and gave that gate 0.1 V more, at the same vdsat. A single long bias diode makes casc5 rise with temperature much faster than vdsat does, so that the cold corners fell short once ss_hot was right; XMBNC2, a short diode beside XMBNC, raises vbnc at −40 C. Finally the model gives M7 an 11 mV higher vdsat at ff_hot than at ss_hot at the same current and temperature, which a shorter M5 (attempt 3) partly follows through its own threshold. Wider devices gave little more: M6 at 176 um added 0.6 mV at ss_hot, and wider M7 and M8 lost at ff_hot what they won at ss_hot.

The short mirror costs gain and settling time. At ss_hot on the extracted core, the ota_dc bench's gain_min_db fell from 84.3 dB (CI's run of acc79cf) to 75.0 dB, and the stage's settle_ns rose from 27.5 to 34.4 ns, past the 30 ns of the settle_30ns stretch row, while settle_err_mv reads 0.157 mV against the 0.4 mV row (`signoff sim signoff/trisca.toml ota_dc` and `stage --corner ss_hot` on revision a3e6ff0, with the stage bench of that revision, which had a fixed 1 pF load). The offset row's sigma over 30 samples at tt rose from 2.30 mV (CI's run of acc79cf) to 3.42 mV against its 4 mV limit (offset bench, extracted core, revision a3e6ff0), since the mirror's gate area fell from 130 to 14 um² a device. Stage runs at ss_hot on the schematic of attempt 3 with single changes undone traced the rise to M7 and M8, whose restored sizes took back most of it, while M4, M6 or the vbp line restored each took back little. M7 and M8 at L = 0.2 um would give up about 2 mV of margin at ff_hot, and at 0.3 um about 9 mV.

Attempt 3 reached 19.05 mV (M6 at the bottom of the range at ss_hot), with M7 at 19.6 mV at ff_cold and 19.8 mV at ff_hot and every other device of the signal path at 20 mV or more. Its drawing needed every device shorter than 0.25 um drawn one finger a kit device, because the gate risers' via pads of fingers 0.53 um apart broke the Metal1 and Metal2 spacing rules (M1.b, M2.b). It was not kept. On the stage bench with the ADC's switched load and holds at both ends of the range, it missed the settle row at ss_hot with 0.572 mV (settle_ns 41.9 ns, gain error 0.141%; `signoff sim signoff/trisca.toml stage --corner ss_hot`, extracted core, revision 2b16b6c), where the design of attempt 0 reads 0.148 mV (the same bench on revision f73f54f). The core is therefore the design of attempt 0, whose lowest margin is −14.8 mV (boostn's XCASC2 at the top of the range at ff_hot, with M7 at −11.3 mV and M8 at −5.8 mV there; margins bench in CI's run of revision 734c52d). The margin_min row stays unmet and is listed in signoff/pending with that figure. A resize that keeps M7 and M8 long is the next step, since the short mirror is what cost the settling.

## The stage's own offset

The end of every long hold of the stage bench sat below 2 in − vcm, by 9.1 mV at the output at tt, 10.4 mV at ss_hot and ss_cold, 11.7 mV at ss_cold_hv and 4.7 mV at ff_cold (stage bench with a fixed 1 pF load, schematic cells, revision 17557e2), while no row measured it. Over 30 mismatch samples the spread was only 0.6 mV, so the error was systematic. The auto-zero removes the OTA's offset but not the charge that the x switch leaves on x when p1e falls: x rose by 4.3 mV at that edge. With the ADC's switched capacitor on out the error grew to 12.9 mV at tt (−6.4 mV at the input, stage_offset bench), because out is then lightly loaded while it samples, and both gates of the T-switch opened together, so out's own kick reached x through the gate on x before it was off.

Each attempt below is the stage_offset bench (two samples at vdd/2 ± 0.1 V, 250 ns holds into the switched ADC load, extracted core) on copies of the stage's netlist, in mV at the input.

| Attempt | x switch | tt | ss_hot | ss_cold | ss_cold_hv | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| 0 | T-switch, both gates on p1e | −6.43 | | | | | |
| 1 | gate on out moved to p1 | −3.41 | | | | | |
| 2 | and a dummy on x, NMOS 12 um, PMOS 22 um | −1.15 | 0.01 | 0.66 | −0.36 | −1.97 | −2.28 |
| 3 | dummy NMOS 10 um, PMOS 22 um | 0.54 | 1.20 | 1.69 | 0.95 | 0.40 | 0.40 |
| 4 | dummy NMOS 9 um, PMOS 19 um | −0.25 | 0.34 | 0.70 | 0.03 | −0.29 | −0.09 |
| 5 | gate on x with a 6 um NMOS (tgate_x), dummy NMOS 0.75 um, PMOS 18 um | −0.21 | 0.40 | 0.69 | 0.24 | −0.64 | −0.72 |

Moving the gate on out to p1 lets the OTA hold the middle node while x is released, so only the gate on x leaves charge there, and it halved the error. The dummy (cell tgate_dummy) is an NMOS and a PMOS with drain and source on x, switched in antiphase, whose channels form as the gate on x opens and take back part of its charge. Its two devices act apart: the NMOS sets the fast corners, where the gate's NMOS channel is deepest (a 24 um dummy NMOS gave −16.7 mV at ff_hot and −4.2 mV at ss_cold), and the PMOS shifts every corner by about 0.5 mV a micrometre (PMOS 16.5 um gave −2.76 mV at ff_hot and −0.88 mV at ss_cold). Attempt 4 met the row at every corner but leaked. Its dummy NMOS is on through the hold with its gate at vdd over a channel on x, and at ff_hot its gate current put 0.48 nA into x (operating point of the dummy alone, x at 0.55 V), against 0.10 nA that the dummy PMOS drew out. The 1 us holds then drifted by −0.52 mV/us, and the stage bench read 0.556 mV of settling error at ff_hot, against the 0.4 mV row, because the final value is the end of a 1 us hold (model bench's stage transient at ff_hot, extracted core, revision d5f7f2f). Since the dummy's gate current grows with the charge it must take back, the gate on x got its own cell (tgate_x) with a 6 um NMOS, a quarter of the plain gate's. At vcmi its PMOS carries the conduction, and the dummy's NMOS shrinks to 0.75 um. Every device on x then leaks 0.046 nA into x at ff_hot, half of what the plain gate alone did before the dummy, and pm_sample falls by 1.3 degrees at ff_hot (64.6 degrees, loop bench). Attempt 5 is built. The row holds the stage's offset within ±2 mV at every corner on the stage bench itself, with the ADC's switched load and the ends of the range, and a 30-sample mismatch run of the stage_offset bench is judged beside the OTA's own offset row.

## Supply rejection bench left out of signoff run

The psrr bench prints the rejection of a 10 mV tone on vdd in the hold samples (psrr_db, hold_tone_mv), and no row of the specification reads it. signoff run does not run such a bench: a scratch configuration with one bench under a row and one without printed "note: not run, as no row uses them" for the second, and a goal that named the second bench's figure failed with "this run measured no figure". The specification sets no limit for the supply rejection, so the bench gets no row. `make psrr` runs it at the six corners through signoff sim instead.

## The model's second harmonic at tt

The first model gave an sfdr of 96.9 dB at tt, while a transistor sine (0.5 Vpp output at 1.094 MHz, 7 cycles in 64 samples) reads 84.2 dB, all of it second harmonic (sine bench at tt, extracted core). The error of each transistor sample against 2 in − vcm, with in read 1.5 ns after clk falls, holds the whole 15.4 uV of the second harmonic, so it arises in the stage and not at its input. The model had taken the charge that the x switch leaves on x from a block simulation with the stage's output held by an ideal source, which gave 7.4 fC at tt and no dependence on the signal. With the OTA itself driving out, as in the stage, the x switch leaves 13.3 fC, because the channel's charge no longer escapes into a source of zero impedance, and the charge rises by 0.03 fC at both ends of the input range against mid-range. That curvature, taken up by Cf, is a second harmonic of about 15 uV at the output. The model now takes the charge from three runs of the stage's own phases (clock generator, switches, capacitors and OTA) with the input held at vdd/2 and vdd/2 ± 0.125 V, and read 82.9 dB at tt (HD2 −82.9 dBc) with the x switch of that time. With the x switch's dummy it reads 85.2 dB at tt and 68.4 dB at ss_cold, against 85.3 and 68.5 dB from the transistors (Sine check).

## Sampling the transistor sine at the clock's rise

The first transistor sine read out at the crossing of clk's rise and gave 50.6 dB at tt. The bench's ADC switch starts to open at that edge, and its channel charge kicks out by up to a few millivolts with the signal. out is now read 1 ns before clk rises. The ADC's held sample itself reads 59.6 dB at tt (HD3 −59.6 dBc, HD2 −65.4 dBc), which is the charge of the bench's single ADC gate and not of the stage.

## Noise of the sampling loop with the stage's own network

With the stage's network in place of the typed capacitors, the open-loop gain of the sampling phase no longer falls below about 0.1 above 1 GHz, because out then drives Cs and Cf through the x switch and the sampling switches, which look resistive there. Carried by A/(1 + A) to the output, the OTA's noise gave an auto-zero share of 450 uVrms at tt instead of 268. The charge that the auto-zero freezes is x's, behind the x switch, so the model now takes the sampling loop's gain at x, which rolls off as before and gives 320 uVrms.

## Open-loop fit and the boosters' slow doublet

The transistor stage at tt still moves 12 uV towards its final value between 40 ns and 200 ns into a hold at vdd/2 − 0.2 V, and 3 uV at vdd/2 + 0.2 V, through the slow doublet of the boosters. The open-loop fit within 1% had no pole below 90 MHz besides the dominant one and left a residual under 2 uV at the ADC's sample. A fit within 0.1% (ten poles at tt) keeps the doublet, and runs of the open loop at vdd/2 ± 0.25 V give its change with the output level. Where no fit of up to twelve poles comes within 0.1% with a stable loop, the model takes the closest stable fit, which must stay within 1%.

## Unstable fits at ff_hot

The first model bench at ff_hot with the closer fit failed: no fit of up to twelve poles came within 1% with a stable loop. The fits of ten to twelve poles followed the open loop within 0.003%, but each put one nearly cancelled pole and zero in the right half plane, where a time-domain run lets them grow, and every lower order missed the slow doublet by 0.6 to 1.1%. A right-half-plane pole of a fit is now reflected into the left half plane and the zeros and gain are refitted on those poles. At ff_hot the fit of ten poles then comes within 0.03% with a stable loop at all three output levels, and the fits at tt, where no pole needed it, are unchanged.

## Sampling-phase open loop at ss_cold

The model bench's sampling-phase open loop at ss_cold found no operating point (gmin and source stepping failed) and fell back to one with out at 0 V and the servo at its clamp, so the open-loop gain read about 1e-9 and the auto-zero noise share 16 uVrms. Without the ADC's load the operating point converges directly. The ADC's switch is open in the sampling phase and its capacitor floats, so the sampling phase now goes without the ADC's load, which leaves out the junction of its gate on out (a few tens of fF). The sampling-phase open loop also holds out at vcmi now, where the sampling phase holds it, instead of at vdd/2.

## Release of x with the drawn clock generator

The first two drawings of the clock generator (revisions 8e0e1fd and 03a5b7b) ran every net on Metal3 tracks into Metal4 trunks. The long-channel stages of the delay chains drive only a few femtofarads, and the 4.2 fF of each such route slowed them so much that x was released 4.30 ns after clk fell at ss_hot, and the stage's settle row failed there with 6.22 mV. The extracted netlist of 03a5b7b with only the wiring of sample_delay1 and sample_delay3 removed released x at 2.81 ns, so these outputs set it. The outputs of the four long-channel stages and the nodes inside the stacks are now wired in place in Metal2 (about 2.5 fF), and release_ns at ss_hot is 3.67 ns extracted against 3.01 ns on the schematic (revision 9f032a3).

## The stage offset with every leaf drawn

With every leaf extracted, the stage offset spread from −1.95 mV at ff_hot to +1.66 mV at ss_cold (at the input, stage bench, `signoff run signoff/trisca.toml` at revision b5f2ede), against −0.76 and +0.72 mV with schematic leaves. It followed vcm − vcmi, which is −0.133 V at ss_cold and +0.080 V at ff_hot. Single-corner runs with one leaf back on its schematic found where it came from. With tgate_x's schematic the offset read +0.09 mV at ss_cold and −2.96 mV at ff_hot, and with clkgen's schematic +1.70 mV at ss_cold. With tgate_dummy's schematic, whose junction areas are the drawn ones, it read +2.23 mV at ss_cold, outside the stage_offset row.

The wells of tgate_x and tgate_dummy sat on the T-switch's middle node, which follows out while the stage samples and is tied to vcm through the hold. At every hold start the wells stepped from vcmi to vcm after x was released, and the PMOS junctions on x carried a charge of their capacitance times vcm − vcmi onto the summing node. The extracted gate and dummy have larger junctions and perimeters on x than the schematics compute, and their a-to-b wiring adds 7.5 fF, so the drawn stage carried more of that charge. Both wells now sit on vcm, where the middle node also sits through the hold, so nothing steps under the junctions on x, and their bias in the hold is the same as before. The offset then read −0.35 mV at ss_cold and −0.53 mV at ff_hot (stage bench, every leaf extracted, revision caa93e3 with the wells moved).

## Operating points with every leaf extracted

With every leaf extracted, the stage bench at ss_cold found its operating point only through ngspice's transient fallback, and with clkgen's or tgate_dummy's schematic in place of the layout it found none (gmin and source stepping failed, then the transient fallback stopped on vcm). The hold-phase loop bench at tt failed the same way, on iref (`signoff run signoff/trisca.toml` at revision b5f2ede). The stage benches now start the clock generator in the sampling state and the plates a and b at the first input level, and the loop bench starts a, b and the T-switch's middle node at vdd/2. Both then converge by gmin stepping. The margins bench also stopped in that run, because the input pair's dummy fingers, with drain, gate and source on fold1 or fold2, were taken for devices of the signal path that its tables lack. A device whose three terminals are one net carries no current, and the bench now leaves it out.

## A single-finger dummy on x

The extraction misstates the junctions of a device whose source and drain are one net when it has several fingers (signoff/pending), while for one finger the kit's own rule for the missing area gives the drawn figure. Drawing tgate_dummy's PMOS as one 18 um finger was tried so that the simulated junction would match the drawing. Its extraction came out as a pnpMPA device in place of the PMOS, and LVS failed (`signoff extract signoff/trisca_tgate.toml tgate_dummy` on revision caa93e3 with that change). The dummy keeps its four fingers, and `make dummy-check` stands in for the drawn areas.

## Settling time with the input held through the hold

The stage bench changes its input 5 ns after clk falls, which at every corner but ff_cold is before p2 rises. The step couples through the off sampling switches onto the floating plates and pushes out towards the hold's target before the hold starts, so the bench read 29.7 ns at ss_hot and the settle_30ns stretch row was taken as met. A copy of the deck whose input changes 1 ns after clk rises reads 34.7 ns on the falling holds and 33.1 ns on the rising ones at ss_hot, with 0.152 mV of settling error against the bench's 0.111 mV (`signoff sim signoff/trisca.toml stage --corner ss_hot`, sources of revision 2ca7427, every leaf extracted). From where the hold really starts, the closed loop at ss_hot needs more than 30 ns. No fix is built. The stretch row is stated as unmet and stands in signoff/pending, and the settle row keeps its margin.

## Sampling loop with the ADC's switch open

The loop bench keeps the ADC's 1 pF on out in both phases, while in use the ADC's switch is open whenever clk is high. With the 1 pF behind an open tgate, the sampling loop's phase margin is 57.2 deg at ff_hot and 60.5 deg at ff_cold (copies of the loop bench, `signoff sim signoff/trisca.toml loop` at each corner, sources of revision 2ca7427, every leaf extracted). The other corners were not run this way. The lighter load raises the sampling loop's crossover nearer the OTA's non-dominant poles, from 47.7 to 61.9 MHz at ff_hot and from 61.6 to 81.2 MHz at ff_cold (the figures with the 1 pF from CI's run of revision 8abaac1, the same circuits). The same runs read the hold loop's margin with the switch open as 55.4 deg at ff_hot and 58.0 deg at ff_cold, the state of the hold loop from p2's rise until the ADC's switch closes, which the ADC interface lets the ADC delay. No fix is built, and no bound on that delay is stated. pm_sample is judged with the 1 pF as its row defines, the stage bench runs the real open switch at every corner and meets settle, function and stage_offset, and the datasheet states the lower margin.

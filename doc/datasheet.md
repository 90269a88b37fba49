# Trisca datasheet

Trisca is a flip-around sample-and-hold with a gain of two for the I/Q baseband ADC driver of a narrowband receiver, built from the 1.2 V MOS devices of IHP SG13G2. It samples while the clock is high and drives the ADC's 1 pF sampling capacitor while the clock is low, at 10 MS/s, from 1.14 to 1.26 V and −40 to 85 C. Each hold settles to within 0.4 mV (0.1% of a full-scale step) in 40 ns.

The OTA is a single-ended folded cascode with gain-boosted output cascodes, biased by a wide-swing cascode bias generator from a 10 uA reference. The switches are CMOS transmission gates, the capacitors cap_cmim unit cells, and the two-phase clock comes from a non-overlapping clock generator built from transistors. A Python model of the stage (model/trisca.py) gives the ADC designer the error budget, with its parameters taken from block simulations of the OTA, the switches, the capacitors and the clock generator at each corner.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.14 to 1.26 V |
| in | input | signal, sampled while clk is high, vdd/2 ± 0.125 V for the full 0.5 Vpp output |
| vcm | input | the ADC's common-mode reference, vdd/2, from 300 ohm or less with 10 pF at the port |
| out | output | 2 in − vcm while clk is low, into the ADC's switched 1 pF (ADC interface below) |
| clk | input | 10 MS/s clock, high samples and low holds, low for 48.9 ns or more (a 50% duty cycle meets this), because p2 rises up to 8.85 ns after clk falls (ss_hot, model bench in CI's run of revision cf4c529) and settle is read 40 ns later |
| iref | input | 10 uA reference current sunk into the stage |

## Operation

| Phase | Switches closed | Result |
|---|---|---|
| p1 (clk high) | in to a, in to b, x to out through the T-switch (its gate on x while p1e is high, its gate on out while p1 is high) | the OTA holds x at vcmi + Vos in unity gain, and Cs and Cf store in − (vcmi + Vos) |
| p1e falls, then p1 | the gate on x opens first, while the OTA still holds the middle node through the gate on out, and the dummy on x closes | bottom-plate sampling, so the charge that the gate on x leaves does not depend on the signal, and the dummy takes most of it back |
| p2 (clk low) | a to vcm, b to out, middle of the x switch to vcm | out = 2 in − vcm, with the OTA's offset and low-frequency noise cancelled to within 1/A |

Every hold starts from out = vcmi + Vos, so the OTA slews from vcmi towards the new output. The hold-phase feedback factor is Cf / (Cs + Cf + Cin), 0.488 with the OTA's 43 fF of input capacitance. The static gain error is about (Cs + Cf + Cin) / (Cf A), or 2.05/A, about 0.01% where the boosted OTA's gain is lowest. The clock generator derives p1 and p1b from delayed p1e and p1eb, so that the x switch always opens first, and p2 waits until both p1 and p1b are off. The auto-zero does not remove the charge that the gate on x leaves on x, so the stage has an offset of its own, which the stage_offset row holds within ±2 mV at the input.

## Blocks

| Block | Cell | Form | Contents |
|---|---|---|---|
| Stage | trisca | hand-written SPICE | the blocks below and the switches (trisca_switches): two sampling switches of two gates each (trisca_sample), the x T-switch of three gates and a dummy, and two hold switches |
| OTA with bias generator | ota_core | hand-written SPICE | one ota and one bias |
| Folded-cascode OTA | ota | xschem | M0 tail, M1/M2 NMOS pair, M9/M10 PMOS folding sources, M3/M4 PMOS cascodes, M5 to M8 high-swing NMOS cascode mirror, and the two boosters on M4 and M6 |
| Booster of M6 | boostn | xschem | PMOS-input folded cascode with a PMOS mirror, compensated by 0.3 pF to vss |
| Booster of M4 | boostp | xschem | NMOS-input folded cascode with a high-swing NMOS cascode mirror, compensated by 0.6 pF to vdd |
| Bias generator | bias | xschem | 10 uA reference mirror, cascode bias diodes, quiet PMOS line, vcmi replica stack, sink bias of boostn (vbnb) |
| Transmission gate | tgate | xschem | NMOS 24/0.35 um, PMOS 44/0.13 um |
| Gate on x | tgate_x | xschem | the T-switch's gate on x: NMOS 6/0.35 um, PMOS 44/0.13 um |
| Dummy on x | tgate_dummy | xschem | NMOS 0.75/0.35 um and PMOS 18/0.13 um with drain and source on x, switched in antiphase to tgate_x |
| Capacitors | caps | xschem | Cs and Cf of four 0.25 pF cap_cmim units each, in two rows s f f s over f s s f |
| Clock generator | clkgen | xschem | NOR gates with non-overlap feedback taken after long-channel delay chains, p1 and p1b derived from delayed p1e and p1eb |

The leaf cells are xschem schematics drawn as schematics, with each device's size reason beside it, and the levels above are hand-written SPICE. The top plate of every cap_cmim unit is on x, because the bottom plate carries the larger parasitic to substrate (about 7.1 aF/um2 in the kit's extraction rules) and a and b are driven nodes.

| Booster | Senses | Drives |
|---|---|---|
| boostn | casc6 (drain of M8) against casc5 (drain of M7) | gate of M6 |
| boostp | fold2 (drain of M10) against fold1 (drain of M9) | gate of M4 |

Each booster holds the drain of a current source at the drain of its mirror partner, so M7/M8 and M9/M10 work at equal drain voltages and the mirror stays exact.

## Performance

Every figure of the tables below is from CI's run (`.ci/run`, which runs `signoff run` on every configuration in signoff/) on a clean clone of revision cf4c529 with an empty HOME, which took 59 minutes and exited 0. Every leaf in it is the extracted layout (drawn by its script in layout/ and extracted by signoff, capacitance only), and the routes between the blocks are the estimated loads of spice/trisca.spice. trisca_core, trisca_caps, trisca_tgate and trisca_clkgen end in SIGNOFF PASS. trisca ends in SIGNOFF OPEN, because the margin_min row of the project's own is missed and stands in signoff/pending, with every other row met. offset, supply, function_tt and the two mismatch rows are judged at tt only. ss_cold_hv (ss, 1.26 V, −40 C, wcs passives) is a corner of the project's own, kept from the crossing runs (doc/crossings.md).

The stage bench drives vcm from an ideal vdd/2 through 100 ohm with 10 pF at the port, and drives holds at vdd/2 ± 0.2 V and at the ends of the range, vdd/2 ± 0.25 V, into the ADC's 1 pF behind a switch that closes 5 ns after clk falls (ADC interface below). settle is read 40 ns after p2 rises, against the end of a 1 us hold at the same level, and function and stage_offset at clk's rise. settle_rise_ns and settle_fall_ns split settle_ns by the direction in which the output leaves vcmi. The bench changes its input 5 ns after clk falls, which is before p2 rises at every corner but ff_cold. The new level then couples through the off sampling switches onto the floating plates and pushes out towards the hold's target before the hold starts, which shortens settle_ns, settle_rise_ns and settle_fall_ns. With the input held through the hold, the stretch row fails at ss_hot. A copy of the deck whose input changes 1 ns after clk rises reads 34.7 ns on the falling holds, 33.1 ns on the rising ones and 0.152 mV of settling error, and out starts each fast hold 0.14 to 0.18 V farther from its target than in the bench's own run at the same corner (`signoff sim signoff/trisca.toml stage --corner ss_hot` on the sources of revision 2ca7427 with each deck, every leaf extracted). release_ns is the time from clk's fall to p1e and p1eb fully off, the earliest that the ADC may track.

| Row, figure | Limit | tt | ss_hot | ss_cold | ff_cold | ff_hot | ss_cold_hv |
|---|---|---|---|---|---|---|---|
| settle, error 40 ns into a hold (mV) | ≤ 0.4 | 0.032 | 0.111 | 0.039 | 0.045 | 0.104 | 0.036 |
| settle_30ns (stretch), settle_ns (ns) | ≤ 30 | 27.9 | 29.7 | 29.1 | 21.0 | 25.1 | 29.1 |
| settle_rise_ns, rising holds (ns) |  | 25.5 | 29.2 | 25.2 | 19.4 | 23.0 | 24.1 |
| settle_fall_ns, falling holds (ns) |  | 27.9 | 29.7 | 29.1 | 21.0 | 25.1 | 29.1 |
| function, gain error (%) | ≤ 0.5 | 0.011 | 0.003 | 0.030 | 0.010 | 0.011 | 0.026 |
| stage_offset, at the input (mV) | −2 to 2 | −0.59 | −0.38 | −0.35 | −0.67 | −0.53 | −0.53 |
| pm, hold loop (deg) | ≥ 60 | 74.1 | 74.8 | 75.4 | 73.0 | 70.9 | 75.3 |
| pm_sample, sampling loop with the ADC's 1 pF on out (deg) | ≥ 60 | 67.5 | 67.9 | 67.6 | 66.4 | 63.9 | 68.5 |
| dc_gain, lowest over 0.5 Vpp (dB) | ≥ 60 | 89.5 | 84.3 | 92.6 | 94.6 | 84.7 | 94.5 |
| startup, time to valid hold samples (us) | ≤ 2 | 0.120 | 0.120 | 0.120 | 0.120 | 0.120 | 0.120 |
| clk_gap, non-overlap (ns) | ≥ 0.2 | 1.40 | 2.05 | 1.54 | 0.94 | 1.32 | 1.29 |
| clk_lead, p1e ahead of p1 (ns) | ≥ 0.2 | 1.59 | 2.19 | 1.83 | 1.15 | 1.39 | 1.46 |
| release_ns, x released after clk falls (ns) |  | 2.71 | 3.68 | 3.05 | 1.98 | 2.46 | 2.49 |
| boost_pm, boosters' own loops (deg) | ≥ 60 | 65.1 | 68.5 | 61.4 | 60.9 | 61.1 | 61.1 |
| boost_gain, boosters' own gain (dB) | ≥ 34 | 40.7 | 38.9 | 44.3 | 42.9 | 36.6 | 44.6 |
| boost_input_margin, boosters' inputs (mV) | ≥ 50 | 278 | 265 | 383 | 299 | 182 | 394 |
| margin_min, signal path (mV), open | ≥ 20 | 14.4 | 11.0 | 4.8 | 17.1 | −14.8 | 9.8 |
| switch_ron, one gate over the output range (ohm) | ≤ 500 | 134 | 238 | 400 | 80 | 93 | 197 |
| switch_tau, one gate times 2 pF (ns) | ≤ 1 | 0.27 | 0.48 | 0.80 | 0.16 | 0.19 | 0.39 |
| drift of a 1 us hold (mV/us) |  | 0.028 | 0.125 | 0.018 | 0.029 | −0.048 | 0.017 |
| supply current while clocked (mA) | ≤ 1.0 at tt | 0.488 | 0.473 | 0.440 | 0.506 | 0.529 | 0.462 |
| offset, OTA, sigma of 30 mismatch samples at tt (mV) | ≤ 4 | 2.29 | | | | | |
| stage_offset_sigma, stage, sigma of 30 mismatch samples at tt (mV) | ≤ 4 | 0.05 | | | | | |

stage_offset, stage_offset_sigma, margin_min, boost_pm, boost_gain, boost_input_margin, switch_ron and switch_tau are rows of the project's own. Each sampling switch has two gates in parallel, so its own resistance is half of switch_ron's gate and its time constant a quarter of switch_tau. The 30 mismatch samples of the stage's own offset span −0.71 to −0.52 mV at the input, and those of the OTA's offset −3.7 to 3.7 mV, which the auto-zero removes.

The loop bench keeps the ADC's 1 pF on out in both phases. In use the ADC's switch is open while clk is high, and the sampling loop then drives the T-switch, the capacitors, the routes and the open switch alone. With the 1 pF behind an open tgate, pm_sample is 57.2 deg at ff_hot, below 60 deg, and 60.5 deg at ff_cold (copies of the loop bench, `signoff sim signoff/trisca.toml loop` at the two corners with the least margin above, on the sources of revision 2ca7427, every leaf extracted). The other corners were not run this way. The same runs read the hold loop's margin with the switch open as 55.4 deg at ff_hot and 58.0 deg at ff_cold, which is the hold loop from p2's rise until the ADC's switch closes. The binding phase-margin row of the specification is the hold loop's, and the stage bench, whose ADC switch is open while clk is high, meets settle, function and stage_offset at every corner.

The model's rows, from the same CI run of revision cf4c529. The model runs on block simulations of the extracted leaves and of the stage's network at the corner, and the transistors' settling times come from the model bench's own run of the stage bench's deck. That deck's input changes before p2 rises (Performance), which the model does not include, and most of the difference at ss_hot comes from it. The run with the input held at ss_hot (Performance) gives transistor times of 33.1 ns rising and 34.7 ns falling, 0.4 and 1.6 ns from the model's figures below.

| Row, figure | Limit | tt | ss_hot | ss_cold | ff_cold | ff_hot | ss_cold_hv |
|---|---|---|---|---|---|---|---|
| sfdr, 0.5 Vpp at 1.006 MHz (dB) | ≥ 60 | 89.2 | 83.8 | 69.2 | 98.9 | 93.9 | 78.4 |
| model_agreement, larger of the two directions (ns) | ≤ 4 | 1.38 | 3.53 | 0.91 | 1.33 | 2.32 | 1.76 |
| difference, rising holds (ns) |  | 0.46 | 3.53 | 0.91 | 1.19 | 0.63 | 1.09 |
| difference, falling holds (ns) |  | 1.38 | 3.33 | 0.68 | 1.33 | 2.32 | 1.76 |
| noise (stretch), estimate (uVrms) | ≤ 200 | 425 | 446 | 367 | 395 | 489 | 360 |
| model, rising holds (ns) |  | 25.9 | 32.7 | 26.2 | 20.6 | 23.6 | 25.2 |
| transistors, rising holds (ns) |  | 25.5 | 29.2 | 25.2 | 19.4 | 23.0 | 24.1 |
| model, falling holds (ns) |  | 26.5 | 33.1 | 29.7 | 19.6 | 22.8 | 27.4 |
| transistors, falling holds (ns) |  | 27.9 | 29.7 | 29.1 | 21.0 | 25.1 | 29.1 |
| model offset, at the input (mV) |  | −0.63 | −0.41 | −0.34 | −0.78 | −0.64 | −0.52 |
| hd2_dbc |  | −89.2 | −83.8 | −69.2 | −98.9 | −93.9 | −78.4 |
| hd3_dbc |  | −94.2 | −84.4 | −82.2 | −103.5 | −111.2 | −87.6 |
| noise shares: kT/C (uVrms) |  | 91 | 95 | 76 | 84 | 104 | 76 |
| hold (uVrms) |  | 237 | 257 | 211 | 214 | 266 | 205 |
| auto-zero (uVrms) |  | 340 | 352 | 290 | 322 | 396 | 286 |
| gm1 (mS) |  | 1.056 | 0.898 | 1.128 | 1.292 | 1.015 | 1.187 |
| OTA unity-gain frequency, hold load (MHz) |  | 75.0 | 59.1 | 76.8 | 99.2 | 74.3 | 80.5 |
| hold load at 10 MHz (pF) |  | 2.05 | 2.19 | 2.17 | 1.92 | 1.91 | 2.19 |
| sampling load at 10 MHz (pF) |  | 2.45 | 2.63 | 2.58 | 2.26 | 2.26 | 2.63 |
| Cs = Cf (pF) |  | 1.006 | 1.106 | 1.105 | 0.907 | 0.907 | 1.105 |
| Cin (fF) |  | 36.7 | 36.4 | 37.3 | 37.7 | 36.7 | 37.0 |
| parasitic on x (fF) |  | 94.8 | 99.0 | 95.5 | 91.6 | 92.7 | 95.8 |
| x switch's charge (fC) |  | 1.29 | 1.04 | 0.74 | 1.43 | 1.08 | 1.12 |
| p2 rises after clk falls (ns) |  | 6.37 | 8.85 | 7.29 | 4.57 | 5.79 | 5.93 |
| ADC's sample after p2 rises (ns) |  | 43.6 | 41.1 | 42.7 | 45.4 | 44.2 | 44.1 |
| slewing current up (uA) |  | 103 | 100 | 89 | 108 | 116 | 95 |
| slewing current down (uA) |  | 109 | 106 | 99 | 113 | 115 | 104 |
| gain above 60 dB from (V) |  | 0.19 | 0.22 | 0.14 | 0.15 | 0.19 | 0.15 |
| gain above 60 dB to (V) |  | 1.01 | 0.91 | 0.95 | 1.11 | 1.01 | 1.11 |
| sampling switch, highest resistance over vdd/2 ± 0.15 V (ohm) |  | 67 | 119 | 200 | 40 | 47 | 99 |
| drift from leakage into x (mV/us) |  | 0.028 | 0.125 | 0.017 | 0.029 | −0.048 | 0.017 |

The noise stretch row is not met: the kT/C share is the smallest, and the OTA's noise in the hold phase and frozen by the auto-zero dominate, each carrying the noise of the current sources M9/M10 and M7/M8 besides the pair's. The figure is an estimate from .noise and kT/C, since ngspice has no periodic noise analysis.

The boost bench breaks each booster's loop at its output inside ota_core, at both ends of the output range, and also prints each booster's unity-gain frequency loaded by its cascode's gate. The design aims that frequency above 1.5 times the higher of the two loop crossovers of the loop bench. No row judges that bound.

| Figure | tt | ss_hot | ss_cold | ff_cold | ff_hot | ss_cold_hv |
|---|---|---|---|---|---|---|
| boostn unity-gain frequency, lower end (MHz) | 93 | 76 | 89 | 119 | 96 | 93 |
| boostp unity-gain frequency, lower end (MHz) | 68 | 53 | 67 | 91 | 69 | 72 |
| 1.5 times the higher loop crossover (MHz) | 69 | 54 | 68 | 92 | 72 | 71 |

boostp sits 0.5 to 1.0 MHz under the bound at tt, ss_hot, ss_cold and ff_cold and 2.9 MHz under it at ff_hot, where settle and pm_sample hold with the margins above.

Each drawn leaf is also signed off alone by its own configuration, on its extracted netlist, at the five corners of the specification.

| Configuration, row, figure | Limit | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| trisca_core, dc_gain, lowest over 0.5 Vpp (dB) | ≥ 60 | 89.5 | 84.3 | 92.6 | 94.6 | 84.7 |
| trisca_caps, cap_ratio, abs(Cf/Cs − 1) (%) | ≤ 0.1 | 0.0074 | 0.0068 | 0.0068 | 0.0082 | 0.0082 |
| trisca_caps, x_parasitic (fF) | ≤ 20 | 13.9 | 13.9 | 13.9 | 13.9 | 13.9 |
| trisca_caps, Cs (pF) |  | 1.0063 | 1.1057 | 1.1053 | 0.9068 | 0.9072 |
| trisca_caps, Cf (pF) |  | 1.0062 | 1.1057 | 1.1052 | 0.9068 | 0.9072 |
| trisca_tgate, switch_ron (ohm) | ≤ 500 | 134 | 238 | 400 | 80 | 93 |
| trisca_clkgen, clk_gap (ns) | ≥ 0.2 | 1.40 | 2.05 | 1.54 | 0.94 | 1.32 |
| trisca_clkgen, clk_lead (ns) | ≥ 0.2 | 1.59 | 2.19 | 1.83 | 1.15 | 1.39 |

The schematics with their former wire-load estimates were last run as a whole in CI's run of revision 734c52d, and those figures are in the history of this file.

![Stage output at tt](plots/stage_tt.png)

The output steps between the four levels of the stage bench, returns to vcmi in every sampling phase, and takes the ADC capacitor's charge 5 ns into each hold (stage bench at tt, same CI run, plotted by scripts/plot_stage.py).

![Hold-phase loop gain](plots/loop.png)

![DC gain against output level](plots/dc_gain.png)

The loop gain is the loop bench's at tt and ff_hot, and the dc gain the model bench's sweep at every corner, both from the same CI run and plotted by `make plots`. The dashed line is the 60 dB row.

## ADC interface

The stage drives the ADC's sampling capacitor directly, so the ADC's switch is part of its load. The stage bench loads out with 1 pF of cap_cmim behind one of the project's transmission gates (tgate), which closes 5 ns after clk falls, opens at clk's rise and holds its last sample in between, so every hold begins with the charge of the previous sample, at the opposite level, on that capacitor. The hold samples behind function and stage_offset are read at clk's rise, the ADC's sample instant, and settle 40 ns after p2 rises.

| Requirement on the ADC | Value | Reason |
|---|---|---|
| track switch closes | 4 ns or more after clk falls (the bench: 5 ns) | p1e and p1eb are fully off 3.69 ns after clk falls at worst (release_ns of the clkgen bench at ss_hot with the clock generator drawn, CI's run of revision cf4c529), and a load that tracks before x is released disturbs the sample being taken |
| sample taken (track switch opens) | at clk's rise, or before it but no sooner than 48.9 ns after clk falls | p2 falls a gate delay after clk rises, and out returns to vcmi once the sampling phase begins. p2 rises up to 8.85 ns after clk falls (ss_hot, model bench in CI's run of revision cf4c529), and settle is met 40 ns later |
| sampling capacitor | 1 pF | the settle, function and stage_offset rows are judged with it |
| the ADC's own switch | bottom-plate sampling, or a charge that does not depend on the level | the bench's single gate adds its own charge to the held sample: 58.4 dB of SFDR at tt and 48.2 dB at ss_cold in the held sample, against 85 and 68 dB at out (doc/sine_check.md) |
| vcm source | 300 ohm or less, with 10 pF at the port | each hold dumps Cs (in − vcm) into vcm. The vcm sweep of revision 02b8f9c read a settling error at ss_hot of 0.236 mV with 300 ohm and 0.548 mV with 500 ohm, against the 0.4 mV row (doc/vcm_sweep.md) |

The vcm sweep (`make vcm-sweep`, revision 02b8f9c) and the sine check (`make sine-check`, revision d3aa19d) were run before the gate on x got its own cell and its dummy shrank, with schematic leaves other than the core, and have not been run since. The charge that each hold dumps into vcm is that of the capacitors, which did not change. The sine check's figure at tt depends on the x switch's charge against level, which did change, so its tt row describes the earlier switch.

### Supply rejection

A 10 mV tone at 0.9375 MHz (3 cycles in 32 samples) on vdd, with the input held at vdd/2 + 0.1 V and the bench's sources clean, leaves the tone below in the hold samples (`make psrr PSRR_JOBS=3`, the psrr bench at every corner on the sources of revision cf4c529, every leaf extracted). It is printed and no row judges it.

| Figure | tt | ss_hot | ss_cold | ff_cold | ff_hot | ss_cold_hv |
|---|---|---|---|---|---|---|
| psrr_db, output-referred (dB) | 35.1 | 33.5 | 32.5 | 36.6 | 37.5 | 34.6 |
| hold_tone_mv, tone in the hold samples (mV) | 0.176 | 0.211 | 0.237 | 0.148 | 0.134 | 0.186 |

The dominant path is the bias generator. With the tone on one part's supply at a time at tt (copies of the psrr deck with each part on its own supply, revision f3492d2 with the core alone drawn), the hold samples carry 0.248 mV from the bias generator, 0.106 mV from the OTA without its boosters, 0.062 mV from the clock generator, 0.030 mV from the boosters and 0.004 mV from the switches' wells, and the parts partly cancel to 0.169 mV. Within the bias generator the path is vcmi: x stores vcmi when p1e falls, and the hold forces x back to vcmi about 50 ns later, so the output carries about 2.05 times the change of vcmi between those instants, which grows 6 dB per octave of tone frequency. A cascode on vcmi's PMOS source or a capacitor from vcmi to vss are the candidates, and neither is built.

## Error budget

The model's share of each error at the ends of the 0.5 Vpp output range, from `make model-records` on the model bench's block simulations of CI's run of revision cf4c529 (doc/model_records.md). A full-scale output step is 0.25 V from mid-range, and the ADC samples the held output at clk's rise, 41.1 to 45.4 ns into the hold.

| Error | tt | Worst corner |
|---|---|---|
| finite gain, static error of the output | 7.5 uV | 28.3 uV (ss_hot) |
| capacitor mismatch, gain error sigma (kit matching, four units each) | 0.028% | the same everywhere |
| settling residual at the ADC's sample | 15.7 uV | 59.8 uV (ss_hot) |
| slewing, settling time it adds to a full-scale hold | 2.3 ns | 3.5 ns (ss_cold) |
| swing, OTA output limits | 0.00 to 1.19 V | 0.00 to 1.13 V (ss) |
| swing, output range with more than 60 dB of gain, against 0.32 to 0.82 V | 0.19 to 1.01 V | 0.22 to 0.91 V (ss_hot) |
| lowest open-loop gain in the range | 89.4 dB | 84.1 dB (ss_hot) |
| static linearity, largest deviation from a line over the range | 11.0 uV | 22.2 uV (ss_hot) |
| kT/C noise | 91 uVrms | 104 uVrms (ff_hot) |
| OTA noise, hold and auto-zero | 237 and 340 uVrms | 266 and 396 uVrms (ff_hot) |
| leakage, drift within a hold | 1.2 uV | 5.1 uV (ss_hot) |
| stage offset, input-referred | −0.63 mV | −0.78 mV (ff_cold) |

The noise sets the stage's resolution: about 425 uVrms at tt against a 0.5 Vpp full scale (177 mVrms) is a signal-to-noise ratio of 52.4 dB. The distortion is set by the sampling switches' on-resistance against level at ss_cold and by the x switch's charge against input level at tt. The OTA's gain against level contributes −115 dBc of HD2 or less (doc/sine_check.md, which names its revision).

![Model spectrum at ss_cold](plots/model_spectrum.png)

## Model

model/trisca.py computes each hold sample of the stage from block simulations that the model bench (benches/model.py) makes at the same corner, through the corner header and the netlists that signoff hands it. Every load and capacitance of the model is a figure of these simulations, none a typed value. In CI the OTA core in them is the extracted layout, and the switches, capacitors and clock generator are schematics.

| Block simulation | Parameter of the model |
|---|---|
| ota_core open loop, held at a level by the ota_dc bench's dc servo, loaded by the stage's own hold network (the switches in their hold state, the capacitors, a second ota_core on x for its input capacitance, and the ADC's 1 pF behind its closed switch), AC from 1 Hz to 10 GHz, at vdd/2 and at vdd/2 ± 0.25 V | A(f) in the hold phase at three output levels, whose rational fits give the dominant pole, the parasitic poles and the doublets, and the hold load |
| the same with the network in its sampling state, at vcmi | A(f) in the unity-gain sampling loop, and the sampling load |
| .noise of the hold-phase open loop | input-referred noise density |
| dc gain at 25 levels up to 50 mV inside the output limits, on the unloaded servo | A(vout), through the compression at the ends |
| output held at vdd/2, differential input swept over ± 0.3 V, and an AC point at 1 MHz | output current against input (gm1 and the slewing currents), Cin |
| two cores driven hard both ways into 1 pF | output limits |
| the hold network with x held at vcmi and out at vdd/2 ± 0.25 V | leakage into x, as an output drift |
| one sampling switch (two gates) swept from 0.2 to 1.0 V | on-resistance against level |
| AC admittances at 1 MHz of the capacitors and of x and a in each phase | Cs, Cf, the parasitic on x and on the bottom plates, and the capacitance that each sampling switch charges, against level |
| the stage's switches, capacitors, clock generator and ota_core from the bench clock, input at vdd/2 and ± 0.125 V | delay of p2's rise after clk falls and of x's release, and the charge that the x switch leaves on x against input level |
| the stage bench's deck | the transistor stage's settling times, for the comparison |

**Hold phase.** The output follows v_out = Z(s) i(v_d), with Z(s) = A(s)/gm1 from the fit and v_d = −β (v_out − step). The current i(v_d) is the pair's measured current, counted from the input at which it vanishes, so that the OTA's own offset is auto-zeroed. Slewing, the closed-loop poles and the mirror and booster doublets therefore all come from the same simulations. The fit aims at 0.1% of the simulated A(f) up to ten times the unity-gain frequency with a stable loop, takes the closest stable fit of up to twelve poles otherwise, and fails above 1%. A hold starts at rest at vcmi. When the ADC's switch closes, 5 ns after clk falls, its capacitor shares the charge of its last sample with out.

**Static output.** The charge balance at x gives out = v_b + (Cs/Cf)(v_a − vcm) − (1/β)(u(out) − u(vcmi)) − q_x/Cf, where u(v) is the integral of dv/A(v), the OTA input that holds its output at v, and q_x the x switch's charge at the input level. With a constant A and no q_x this is the familiar 2 vin (1 − (Cs + Cf + Cin)/(Cf A)) about vcmi.

**Sampling.** Each capacitor tracks the input through the switch's on-resistance at the mean of its two terminal voltages and twice the 100 ohm source resistance, since both switches share it, onto the capacitance that the switch charges at that level. The sample is taken when x is released.

**Capacitor mismatch.** Cs and Cf are four 0.25 pF units each. Each unit scales by 1 + N(0, 0.01)/√(area in um²), as in the kit's cap_cmim statistics, drawn with seed 1.

**Tone record.** 1024 samples at 10 MS/s of a 0.5 Vpp output at 103 cycles (1.00586 MHz). Each sample adds what its hold has not settled at the ADC's sample, clk's rise, which the model takes from the clock generator's delays and requires to lie inside the hold, and the leakage drift until then. It is clipped at the OTA's output limits. sfdr_db is the carrier over the largest other bin, without a window. The record carries no noise.

**Noise.** noise_uvrms adds three shares as if uncorrelated. The kT/C share is (Cs + Cf) kT/Cf², the input switches' noise frozen on Cs and Cf. The hold share is the OTA's input noise density through A/(1 + βA). The auto-zero share is the OTA's noise on x in the unity-gain sampling loop, frozen when x is released and carried to the output by 1/β. The auto-zero removes the OTA's noise below 10 kHz, and the integrals start there. ngspice has no periodic noise analysis, so this is an estimate from .noise and kT/C.

**Agreement.** The model settles each of the stage bench's fast holds, each after the ADC sample that it follows, against the output that a 1 us hold reaches with the drift. The holds are grouped by direction, rising or falling from vcmi, and model_agreement compares the model's worst time in each direction with the transistor stage's in the same direction (settle_rise_ns and settle_fall_ns) and takes the larger difference.

## Design report at 1.2 V

The lecture's folded cascode was designed for a larger supply. At 1.2 V, with 1.14 V at the slow end, it needed the changes below, each with the figure that decided it.

**Input common mode.** An NMOS pair with its inputs at vdd/2 leaves the tail in triode at 1.14 V. The OTA's non-inverting input therefore sits at vcmi, which the bias generator makes from a diode-connected replica of M1 above a replica of M0 held just below its knee, so that vcmi tracks VGS1 + Vdsat0 over the corners. The capacitors block the difference between vcmi and the output common mode. vcmi reads 0.550 V (ff_hot) to 0.709 V (ss_cold_hv) in the model bench's open-loop simulations, inside the output range at every corner, which the sampling-phase output must be.

**Gain-boosted cascodes.** The lecture's two-level folded cascode reached at most 52.3 dB at tt and 45.3 dB at ss_hot at the ends of the output range over seven sizings (doc/failures.md, DC gain of the classic folded cascode at 1.2 V), because the kit's 1.2 V NMOS has a gm/gds of only 6 to 10 with 0.15 V across it. M4 and M6 are therefore regulated cascodes after Bult and Geelen (A fast-settling CMOS op amp for SC circuits with 90-dB DC gain, IEEE JSSC 25(6), 1990). A booster of 34 dB or more at both range ends leaves the dc_gain row more than 20 dB of margin at every corner (rows dc_gain and boost_gain).

With the gain in the boosters, M4 and M6 were shortened to 80/0.25 um and 55/0.5 um, which cuts their gate load about fivefold. boostn has a PMOS input pair, because its inputs sit at 0.1 to 0.15 V, and boostp an NMOS pair, because its inputs sit about 0.18 V below vdd. Both are folded, since a plain five-transistor pair would leave its input devices out of saturation while the output sits near mid-rail. Each is compensated at its output, and the crossover of its own loop (36 to 94 MHz over the corners, boost bench in CI's run of revision cf4c529) is set well below the non-dominant poles of its folding nodes and mirror. boostp's cascodes carry 17 uA, because at 7 uA the pole of its folding nodes, with the drawn core's wiring on them, cost its loop 6 degrees (doc/failures.md). boostp's mirror is a high-swing cascode mirror biased from vbnc, because a simple mirror left it at 31 to 38 dB.

**Cascode bias voltages for swing.** The output range is vdd/2 ± 0.25 V, 0.32 to 0.82 V at 1.14 V, which leaves about 0.16 V for each device of the two output stacks. In moderate inversion a device saturates at about 2UT√(IC + 1/4) + 3UT rather than at its square-law overdrive, so the output stacks are sized for a low saturation voltage. vbnc and vbpc come from diode-connected bias devices at 13 and 10 times the current density of M6 and M4, far below a quarter of their partners' W/L per unit current. boostn holds casc6 at casc5, which can rise no higher than the gate of M7, so the NMOS stack has about 30 mV of margin in all at ss_hot and the PMOS stack about 25 mV. The bias devices split it evenly at ss_hot, where the margins bench reads 15.9 mV on M6 and 13.7 mV on M8 at the low end, and 12.4 mV on M4 and 12.1 mV on M10 at the high end. At ff_hot, where the gate of M7 is only 0.17 V, M7 sits 11.3 mV and M8 5.8 mV inside triode, and the gain there is 84.7 dB (margins and ota_dc benches in CI's run of revision cf4c529, every leaf extracted). The row of the project's own that asks 20 mV of every device of the signal path is therefore open (Limitations). The bias device must stay at a quarter or less of its partner. Drawn at the size of M6 (the planted circuit fault below), it pulls vbnc down to 0.26 V and casc5 to 3 mV at tt, so that M7 and M8 work deep in triode and the OTA has a systematic offset of about 40 mV (operating point of the schematic with the fault). The OTA keeps 54.0 dB of gain, and the model's sfdr falls from 96.9 to 41.3 dB (model bench at tt on the extracted core with the fault, with the model of revision acc79cf).

**Channel lengths between gain and speed.** The kit's low-voltage NMOS has an intrinsic gain of only about 20 at L = 0.5 um, 25 at 1 um and 31 at 2 um. Before boosting, the NMOS side of the output resistance set the gain, and longer devices raised it too slowly while their gate area cost phase margin. With the boosters, M5 and M6 run at 0.5 um and M3 and M4 at 0.25 um, M7 and M8 keep 1.2 um for matching, M9/M10 run at 1 um, and the input pair at 0.25 um and an inversion coefficient of 0.7, for gm per unit current with a small input capacitance.

**Quiet bias line.** The folding nodes kick vbp at every hold start, and vbp recovers slowly on the gates of M9 and M10. The branches that make vbn, vbnc, vbnb and vcmi take their gate from a separate PMOS diode (vbp_quiet), because vcmi follows vbp with a gain of about −2.5 and any change of vcmi during a hold appears twice over at the output.

**PMOS finger width.** The kit's PMOS model loses current density above about 15 um a finger (0.43 uA/um up to 12 um, 0.24 uA/um at 22 um, at the bias of vbp at tt). Every PMOS that mirrors vbp or vbp_quiet is drawn with 22 um fingers, so that the mirror ratios hold.

**Switches.** At 1.14 V and −40 C the thresholds of a minimum-length transmission gate add up to about 1 V. The NMOS of the gate uses L = 0.35 um, whose threshold is about 0.12 V lower than at 0.13 um (reverse short-channel effect), and the PMOS the shortest length, which gives the most conductance per unit of gate capacitance near 0.65 V. The x switch is a T-switch: a third gate ties its middle node to vcm in the hold phase, and the n-wells of the gate on x and of its dummy sit on vcm, so the junctions on x see at most vcm − vcmi while the stage holds. The junction and gate leakage of a plain gate's PMOS with its well on vdd put 0.25 nA into x at ff_hot and made a long hold drift by 0.27 mV/us. The wells first sat on the middle node, whose step from vcmi to vcm at every hold start then reached x through those junctions and spread the drawn stage's offset from −1.95 to +1.66 mV over the corners (doc/failures.md, The stage offset with every leaf drawn). The tie goes to vcm and not to vcmi, because the middle node's charge dumped on vcmi at every hold start slowed the settling past the settle row at ss, −40 C and 1.26 V. Only the gate on x opens with p1e, and the gate on out follows with p1, so the OTA holds the middle node while x is released. The gate on x (tgate_x) has a 6 um NMOS, a quarter of the plain gate's, because at vcmi its PMOS carries the conduction, and a dummy on x (tgate_dummy, NMOS 0.75 um and PMOS 18 um) takes back most of the charge that it leaves. A larger NMOS needed a larger dummy NMOS, which is on through the hold with its gate at vdd over x, and its gate current made the long holds drift by −0.52 mV/us at ff_hot (doc/failures.md, The stage's own offset). Each sampling switch is two gates in parallel: with one gate, the gate's on-resistance rose from 126 to 400 ohm over the input range at ss_cold, and the model's sfdr there was 65.4 dB, within 6 dB of the 60 dB row. Two gates give 71.4 dB.

## Planted faults

Each planted fault is a patch in tests/faults/ that signoff applies to a copy of the project, and each must fail its row in CI. All four did in the CI run above. A fifth, for the latch-up measurement, is applied by tests/test_latchup.py, which passed in the same run.

| Fault | Slip | Fails | With the fault |
|---|---|---|---|
| bias_cascode_device_at_partner_size | the NMOS cascode bias device MBNC drawn at the size of M6, in the schematic and the layout alike | dc_gain | ota_dc prints no gain, because its servo, whose gain is 10 at dc, leaves the output about 4 mV from its levels against a systematic offset of about 40 mV. The model bench's sweep reads 54.0 dB, and the model's sfdr falls to 41.3 dB at tt (extracted core with the fault, model of revision acc79cf) |
| stage_inputs_swapped | inp and inn of the OTA swapped in spice/trisca.spice | function_tt | positive feedback in both phases |
| layout_pair_strap_missing | the fold1 strap of the middle row of the common-centroid input pair left out of the layout | lvs (trisca_core) | the extracted netlist no longer matches the schematic |
| clkgen_feedback_before_chain | the hold-phase gate's non-overlap feedback taken at the sampling gate, ahead of the delay chain, in the schematic and the layout alike | clk_gap (trisca_clkgen) | p2 can turn on before p1 is off |
| layout_tie_strip_missing | the clock generator's ptap strip left out of a copy of its layout script | layout/latchup.py | an N+ area with no substrate tie |

The first fault was measured before it was planted, because boostn might have absorbed it. It does not: with vbnc at 0.26 V casc5 falls to 3 mV, and boostn cannot lift it (tt, schematic with the fault).

## Drawn leaves

![ota_core as drawn](plots/ota_core_layout.png)

![caps as drawn](plots/caps_layout.png)

Every leaf is drawn by a Magic script of its own in layout/, which places the kit's devices and wires every finger by hand, and layout/README.md describes each. The levels above the leaves are not drawn, and spice/trisca.spice gives each route between blocks an estimated load (20 fF on x, a, b, out, p1, p1b, p2 and p2b, 10 fF on p1e and p1eb).

Sizes are signoff's area figures of each leaf in CI's run of revision cf4c529.

| Leaf | Drawing | Size (um) |
|---|---|---|
| ota_core | two columns of rows round a channel of Metal4 trunks; the input pair common-centroid (ABBA over BAAB over ABBA) with a dummy finger at each end of each diffusion and a ptap ring; M9/M10 and M7/M8 interleaved, M3/M4 and M5/M6 in common-centroid units; inp and inn between vss shields | 170.1 by 172.5 |
| caps | eight 0.25 pF cap_cmim units, s f f s over f s s f, in a ring of sixteen dummy units tied to vss; the top plates on one TopMetal1 spine (x), a and b on the outer sides | 101.4 by 73.2 |
| tgate, tgate_x, tgate_dummy | NMOS and PMOS side by side, the PMOS in its own NWell, a ptap ring round each gate, pins on Metal2 | 15.1 by 11.3, 12.9 by 11.3, 10.8 by 9.8 |
| clkgen | one row of 34 columns, each a PMOS over an NMOS, in the schematic's order, with the drivers beside the gates that they feed | 49.9 by 31.0 |

Each leaf has a configuration of its own, which signs it off with DRC, LVS and one row on its extracted netlist: signoff/trisca_core.toml (dc_gain), signoff/trisca_caps.toml (cap_ratio and x_parasitic), signoff/trisca_tgate.toml (switch_ron) and signoff/trisca_clkgen.toml (clk_gap and clk_lead). The pictures are made by `make layout-plot` from the GDS that `make layout` builds.

## Limitations

- The saturation-margin row of the project's own (20 mV on every device of the signal path at both ends of the range) is not met, and stands in signoff/pending with its best figure. A resize that reached 19.05 mV shortened M7 and M8 to 0.15 um and missed the settle row at ss_hot with the ADC's switched load, so the core keeps its earlier sizes (doc/failures.md, Saturation margins at the range ends).
- The settle_30ns stretch row is not met at ss_hot. The stage bench's 29.7 ns there is short, because its input changes before p2 rises and pushes out towards the hold's target before the hold starts. With the input held through the hold, the falling holds at ss_hot take 34.7 ns (Performance). The settle row itself holds there with margin (0.152 mV in the same run). The row stands in signoff/pending.
- The noise stretch row is not met, for the reason given under Performance, and stands in signoff/pending. The figure is an estimate from .noise and kT/C.
- The supply rejection is a figure of `make psrr` and no row judges it, since `signoff run` leaves out a bench that no row reads.
- The output still drifts during a long hold, from what leaks into x through the T-switch's gate on x and its dummy. In use, a hold lasts about 45 ns and the drift in it is a few microvolts.
- The levels above the leaves are not drawn, and their routes are estimated loads.
- signoff's extraction misstates the junction areas of a device whose source and drain are one net. tgate_dummy's PMOS on x simulates with 16.0 um² of junction where 8.2 um² is drawn, and the input pair's dummy fingers carry 108.8 and 105.6 um² of junction on fold1 and fold2, far more than the pair's 4 um strips there, so the folding nodes simulate heavier than they are. The item stands in signoff/pending. `make dummy-check` runs the stage bench with tgate_dummy's schematic, whose areas are the drawn ones: the stage offset then reads +0.89 mV at ss_cold and +1.09 mV at ff_hot (revision cf4c529), against the extracted figures in the Performance table.
- The kit's LU.b, in the deck that signoff's DRC runs, checks less than the rule states, so it stands in signoff/pending under a 'tool:' reason, and layout/latchup.py measures the rule as stated on every drawn cell in CI. The project writes no script for the space beside wide lines, because the kit's main deck checks those rules as stated on every drawn cell, and that item also stands in signoff/pending.
- The fully differential version with switched-capacitor common-mode feedback is not built, and stands in signoff/pending.

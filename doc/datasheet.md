# Trisca datasheet

Trisca is a flip-around sample-and-hold with a gain of two for the I/Q baseband ADC driver of a narrowband receiver, built from the 1.2 V MOS devices of IHP SG13G2. It samples while the clock is high and drives the ADC's 1 pF sampling capacitor while the clock is low, at 10 MS/s, from 1.14 to 1.26 V and −40 to 85 C.

## Operation

| Phase | Switches closed | Result |
|---|---|---|
| p1 (clk high) | in to a, in to b, x to out (a T-switch) while p1e is high | the OTA holds x at vcmi + Vos in unity gain, and Cs and Cf store in − (vcmi + Vos) |
| p1e falls, then p1 | x to out opens first | bottom-plate sampling, so the charge that the x switch injects does not depend on the signal |
| p2 (clk low) | a to vcm, b to out, middle of the x switch to vcm | out = 2 in − vcm, with the OTA offset and low-frequency noise cancelled to within 1/A |

Every hold starts from out = vcmi + Vos, so the OTA slews from vcmi towards the new output. The hold-phase feedback factor is Cf / (Cs + Cf + Cin), close to one half. The static gain error is about (Cs + Cf + Cin) / (Cf A), or 2.05/A, about 0.01% where the boosted OTA's gain is lowest.

## Blocks

| Block | Cell | Form | Contents |
|---|---|---|---|
| Stage | trisca | hand-written SPICE | the blocks below and seven switches (trisca_switches) |
| OTA with bias generator | ota_core | hand-written SPICE | one ota and one bias |
| Folded-cascode OTA | ota | xschem | M0 tail, M1/M2 NMOS pair, M9/M10 PMOS folding sources, M3/M4 PMOS cascodes, M5 to M8 high-swing NMOS cascode mirror, and the two boosters on M4 and M6 |
| Booster of M6 | boostn | xschem | PMOS-input folded cascode with a PMOS mirror, compensated by 0.3 pF to vss |
| Booster of M4 | boostp | xschem | NMOS-input folded cascode with a high-swing NMOS cascode mirror, compensated by 0.6 pF to vdd |
| Bias generator | bias | xschem | 10 uA reference mirror, cascode bias diodes, quiet PMOS line, vcmi replica stack, sink bias of boostn (vbnb) |
| Transmission gate | tgate | xschem | NMOS 24/0.35 um, PMOS 44/0.13 um |
| Capacitors | caps | xschem | Cs and Cf of four 0.25 pF cap_cmim units each, in two rows s f f s over f s s f |
| Clock generator | clkgen | xschem | NOR gates with non-overlap feedback taken after long-channel delay chains, p1 and p1b derived from delayed p1e and p1eb |

The top plate of every cap_cmim unit is on x, because the bottom plate carries the larger parasitic to substrate (about 7.1 aF/um2 in the kit's extraction rules) and a and b are driven nodes.

| Booster | Senses | Drives | Supply current at tt |
|---|---|---|---|
| boostn | casc6 (drain of M8) against casc5 (drain of M7) | gate of M6 | 48 uA |
| boostp | fold2 (drain of M10) against fold1 (drain of M9) | gate of M4 | 68 uA |

boostp's current is the sum of its folding sources' drain currents in an operating point of the extracted core at tt with the output at vdd/2 (the ota_dc bench's servo, in a scratch deck kept out of the product, on revision 3569663). boostn's is the figure of the earlier schematic operating point, since boostn has not changed.

Each booster holds the drain of a current source at the drain of its mirror partner, so M7/M8 and M9/M10 work at equal drain voltages and the mirror stays exact.

## Performance

Every figure of the first table is from the extracted OTA core (the core drawn by layout/ota_core.tcl and extracted by signoff, capacitance only; the capacitors, switches and clock generator are schematics with estimated wire loads), made by CI's run (`.ci/run`, which runs `signoff run` on signoff/trisca.toml and signoff/trisca_core.toml) on a clean clone of revision 32c42a1 with an empty HOME, in 12 minutes 24 seconds. offset and supply are judged at tt only. ss_cold_hv (ss, 1.26 V, −40 C, wcs passives) is a corner of the project's own, kept from the crossing runs (doc/crossings.md). boost_input_margin is a row of the project's own (the boosters' input devices' lowest saturation margin, 50 mV or more).

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold | ff_hot | ss_cold_hv |
|---|---|---|---|---|---|---|---|
| settle_err_mv, error 40 ns into a hold | ≤ 0.4 | 0.021 | 0.066 | 0.029 | 0.025 | 0.113 | 0.035 |
| settle_ns (stretch) | ≤ 30 | 20.9 | 26.9 | 22.3 | 15.4 | 20.5 | 20.2 |
| gain_err_pct | ≤ 0.5 | 0.006 | 0.011 | 0.045 | 0.002 | 0.032 | 0.049 |
| pm_deg, hold loop | ≥ 60 | 73.1 | 74.0 | 74.7 | 71.8 | 69.6 | 74.5 |
| pm_sample_deg, sampling loop | ≥ 60 | 69.6 | 69.7 | 69.2 | 68.8 | 66.1 | 70.4 |
| gain_min_db, OTA over 0.5 Vpp | ≥ 60 | 89.5 | 84.3 | 92.6 | 94.6 | 84.7 | 94.5 |
| valid_us, start-up | ≤ 2 | 0.122 | 0.123 | 0.123 | 0.122 | 0.122 | 0.122 |
| gap_ns, clock non-overlap | ≥ 0.2 | 1.21 | 1.73 | 1.29 | 0.83 | 1.17 | 1.09 |
| lead_ns, p1e ahead of p1 | ≥ 0.2 | 0.67 | 0.91 | 0.75 | 0.49 | 0.60 | 0.60 |
| boost_pm_deg, boosters' own loops | ≥ 60 | 66.3 | 68.9 | 61.9 | 62.3 | 62.5 | 61.7 |
| boost_gain_db, boosters' own gain | ≥ 34 | 40.7 | 38.9 | 44.3 | 42.9 | 36.6 | 44.7 |
| boost_input_margin_mv, boosters' inputs | ≥ 50 | 278 | 265 | 383 | 299 | 182 | 394 |
| ron_max_ohm, switch over the output range | ≤ 500 | 134 | 238 | 400 | 80 | 93 | 197 |
| tau_sample_ns, sampling switch times 2 pF | ≤ 1 | 0.27 | 0.48 | 0.80 | 0.16 | 0.19 | 0.39 |
| idd_ma, whole stage while clocked | ≤ 1.0 at tt | 0.484 | 0.468 | 0.436 | 0.502 | 0.524 | 0.457 |
| vos_mv, sigma of 30 mismatch samples | ≤ 4 | 2.30 | | | | | |

The same rows on the schematic of ota_core without wire loads, from `signoff sim signoff/trisca.toml BENCH --corner CORNER --schematic` for the stage, loop, ota_dc, margins, boost, startup and offset benches on the sources of revision c16ab82, which differ from 32c42a1 only in a sizing comment and in the margins bench's summary figure and its row. The clock and switch rows do not involve the OTA and read as above.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold | ff_hot | ss_cold_hv |
|---|---|---|---|---|---|---|---|
| settle_err_mv | ≤ 0.4 | 0.032 | 0.076 | 0.022 | 0.020 | 0.112 | 0.022 |
| settle_ns (stretch) | ≤ 30 | 20.3 | 25.4 | 23.5 | 14.8 | 18.2 | 21.4 |
| gain_err_pct | ≤ 0.5 | 0.007 | 0.010 | 0.047 | 0.001 | 0.034 | 0.051 |
| pm_deg | ≥ 60 | 75.4 | 76.3 | 76.6 | 73.8 | 72.2 | 76.4 |
| pm_sample_deg | ≥ 60 | 72.5 | 72.6 | 71.6 | 71.6 | 69.7 | 72.7 |
| gain_min_db | ≥ 60 | 89.5 | 84.3 | 92.6 | 94.6 | 84.7 | 94.5 |
| valid_us | ≤ 2 | 0.122 | 0.123 | 0.123 | 0.122 | 0.122 | 0.122 |
| boost_pm_deg | ≥ 60 | 70.8 | 73.3 | 67.8 | 67.2 | 68.8 | 67.6 |
| boost_gain_db | ≥ 34 | 40.7 | 38.9 | 44.3 | 42.9 | 36.6 | 44.7 |
| idd_ma | ≤ 1.0 at tt | 0.484 | 0.468 | 0.436 | 0.502 | 0.524 | 0.457 |
| vos_mv, sigma of 30 samples | ≤ 4 | 2.67 | | | | | |

The extracted core loses 2 to 4 degrees of pm and pm_sample and 4 to 6 degrees of boost_pm against its schematic; doc/failures.md (boostp's loop on the drawn core) tells where the booster's phase went and how it was won back. The extracted offset is lower because each finger of the drawn input pair is a device of its own with its own mismatch draw, while the schematic draws one per device.

The boost bench breaks each booster's loop at its output inside ota_core, at both ends of the output range, and also prints each booster's unity-gain frequency loaded by its cascode's gate. The lower bound that the design follows is 1.5 times the higher of the two loop crossovers (the sampling loop's, 36 to 60 MHz on the extracted core). Extracted core, same CI run:

| Figure | tt | ss_hot | ss_cold | ff_cold | ff_hot | ss_cold_hv |
|---|---|---|---|---|---|---|
| boostn unity-gain frequency (MHz) | 94 | 76 | 90 | 121 | 97 | 94 |
| boostp unity-gain frequency (MHz) | 70 | 54 | 68 | 94 | 70 | 73 |
| 1.5 times the sampling-loop crossover (MHz) | 68 | 54 | 68 | 91 | 70 | 70 |
| output drift in a 1 us hold, drift_mv_us | 0.012 | 0.068 | 0.010 | −0.014 | −0.095 | 0.020 |

boostp sits on the bound at ss_hot, ss_cold and ff_hot (53.9 against 53.6, 68.5 against 67.8, 70.3 against 70.4 MHz, the last 0.1 MHz under it); settle and pm_sample hold there with the margins above.

The drift is the summing-node leakage that remains after the T-switch, as the output sees it. The leakage current is 1 pF (Cf) times the drift, so about 0.1 nA into x at ff_hot.

![Stage output at tt](plots/stage_tt.png)

The plot is made by `make stage` from the stage bench at tt on the extracted core (settle 0.021 mV, as in the CI run above). The output alternates between vdd/2 + 0.2 V and vdd/2 − 0.2 V, and returns to vcmi in every sampling phase.

## Design at 1.2 V

**Input common mode.** An NMOS pair with its inputs at vdd/2 leaves the tail in triode at 1.14 V. The OTA's non-inverting input therefore sits at vcmi, which the bias generator makes from a diode-connected replica of M1 above a replica of M0 held just below its knee, so that vcmi tracks VGS1 + Vdsat0 over the corners. The capacitors block the difference between vcmi and the output common mode.

**Gain-boosted cascodes.** The lecture's two-level folded cascode reached at most 52.3 dB at tt and 45.3 dB at ss_hot at the ends of the output range over seven sizings, because the kit's 1.2 V NMOS has a gm/gds of only 6 to 10 with 0.15 V across it. M4 and M6 are therefore regulated cascodes after Bult and Geelen (A fast-settling CMOS op amp for SC circuits with 90-dB DC gain, IEEE JSSC 25(6), 1990). Before the boosters were sized, scratch decks outside the product drove the first cut's cascode gates from ideal single-pole amplifiers. The gain row needs about 20 dB of booster gain at ss_hot, where the top of the range leaves M4 in triode, and 29 dB for 10 dB of margin, so the 34 dB floor of the plan stands. Settling at ss_hot needs a booster unity-gain frequency above about 20 MHz, while at ff_cold the stage settled within 0.13 mV from 5 MHz to 1 GHz. A faster booster buys phase margin in the main loops.

| Ideal booster | gain_min_db, ss_hot | settle_err_mv, ss_hot | settle_err_mv, ff_cold | pm_deg / pm_sample_deg, ff_cold |
|---|---|---|---|---|
| 20 dB, 1 GHz | 61.0 | | | |
| 26 dB, 1 GHz | 67.4 | | | |
| 34 dB, 1 GHz | 75.5 | | | |
| 40 dB, 1 GHz | 81.5 | 0.116 | 0.022 | 74.3 / 72.0 |
| 40 dB, 150 MHz | | | 0.029 | 72.3 / 69.2 |
| 40 dB, 40 MHz | | | 0.029 | 69.4 / 65.8 |
| 40 dB, 20 MHz | | 0.270 | 0.078 | 69.3 / 65.7 |
| 40 dB, 10 MHz | | 0.412 | 0.131 | |

With the gain in the boosters, M4 and M6 were shortened to 80/0.25 um and 55/0.5 um, which cuts their gate load about fivefold and raised the hold-loop phase margin by about 5 degrees in the same scratch decks. boostn has a PMOS input pair, because its inputs sit at 0.1 to 0.15 V, and boostp an NMOS pair, because its inputs sit about 0.18 V below vdd. Both are folded, since a plain five-transistor pair would leave its input devices out of saturation while the output sits near mid-rail. Each is compensated at its output, and the crossover of its own loop (37 to 95 MHz over the corners on the extracted core) is set well below the non-dominant poles of its folding nodes and mirror. boostp's cascodes carry 17 uA, because at 7 uA the pole of its folding nodes, with the drawn core's wiring on them, cost its loop 6 degrees (doc/failures.md). boostp's mirror is a high-swing cascode mirror biased from vbnc, because a simple mirror left it at 31 to 38 dB.

**Cascode bias voltages for swing.** The output range is vdd/2 ± 0.25 V, 0.32 to 0.82 V at 1.14 V, which leaves about 0.16 V for each device of the two output stacks. In moderate inversion a device saturates at about 2UT√(IC + 1/4) + 3UT rather than at its square-law overdrive, so M3 to M10 run at an inversion coefficient of 1 or less. vbnc and vbpc come from diode-connected bias devices at 13 and 10 times the current density of M6 and M4, far below a quarter of their partners' W/L per unit current. boostn holds casc6 at casc5, which can rise no higher than the gate of M7, so the NMOS stack has about 30 mV of margin in all at ss_hot and the PMOS stack about 25 mV. The bias devices split it evenly at ss_hot, where the margins bench reads 16 mV on M6 and 14 mV on M8 at the low end, and 12 mV on M4 and 12 mV on M10 at the high end (schematic and extracted core alike). At ff_hot, where the gate of M7 is only 0.17 V, M8 sits 6 mV inside triode, and the gain there is 84.9 dB.

**Channel lengths between gain and speed.** The kit's low-voltage NMOS has an intrinsic gain of only about 20 at L = 0.5 um, 25 at 1 um and 31 at 2 um. Before boosting, the NMOS side of the output resistance set the gain, and longer devices raised it too slowly while their gate area cost phase margin. With the boosters, M5 and M6 run at 0.5 um and M3 and M4 at 0.25 um, M7 and M8 keep 1.2 um for matching, M9/M10 run at 1 um, and the input pair at 0.25 um and an inversion coefficient of 0.7, for gm per unit current with a small input capacitance.

**Quiet bias line.** The folding nodes kick vbp at every hold start, and vbp recovers slowly on the gates of M9 and M10. The branches that make vbn, vbnc, vbnb and vcmi take their gate from a separate PMOS diode (vbp_quiet), because vcmi follows vbp with a gain of about −2.5 and any change of vcmi during a hold appears twice over at the output.

**PMOS finger width.** The kit's PMOS model loses current density above about 15 um a finger (0.43 uA/um up to 12 um, 0.24 uA/um at 22 um, at the bias of vbp at tt). Every PMOS that mirrors vbp or vbp_quiet is drawn with 22 um fingers, so that the mirror ratios hold.

**Switches.** At 1.14 V and −40 C the thresholds of a minimum-length transmission gate add up to about 1 V. The NMOS of the gate uses L = 0.35 um, whose threshold is about 0.12 V lower than at 0.13 um (reverse short-channel effect), and the PMOS the shortest length, which gives the most conductance per unit of gate capacitance near 0.65 V. The x switch is a T-switch: the gate on x has its n-well on the middle node, and a third gate ties that node to vcm in the hold phase. The junction and gate leakage of a plain gate's PMOS put 0.25 nA into x at ff_hot and made a long hold drift by 0.27 mV/us. The tie goes to vcm and not to vcmi, because the middle node's charge dumped on vcmi at every hold start slowed the settling past the settle row at ss, −40 C and 1.26 V.

## Drawn core

![ota_core as drawn](plots/ota_core_layout.png)

The OTA core (OTA, both boosters and the bias generator) is drawn by layout/ota_core.tcl, a Magic script that places the kit's devices in two columns of rows round a channel of Metal4 trunks and wires every finger by hand; layout/README.md describes it. The input pair is common-centroid (ABBA over BAAB over ABBA, between dummies), M9/M10 and M7/M8 are interleaved in one diffusion each, M3/M4 and M5/M6 stand in common-centroid units, and each booster's input pair stands beside the trunks that it senses. The cell is 164.3 by 180.8 um. DRC, LVS and the dc_gain row of the drawn core pass in CI (signoff/trisca_core.toml, SIGNOFF PASS in the run above), and a planted layout fault (one strap of the input pair left out) fails LVS as it must. The picture is made by `make layout-plot` from the GDS that `make layout` builds.

## Limitations

- The sampling switches' resistance varies by a factor of 3.5 over the input range at ss_cold (`ron_sample_spread_pct` in the tgate_ron bench), so the tracking error depends on the signal there.
- The output still drifts during a long hold, by up to 0.10 mV/us at ff_hot, from what leaks into x through the T-switch's gate on x. In use, a hold lasts 50 ns and the drift in it is about 0.005 mV.
- M8 sits about 6 mV inside triode at the ends of the output range at ff_hot (margins bench, schematic and extracted core alike), and 8 mV at the crossing of fast process, 85 C and 1.14 V (schematic, doc/crossings.md). The boosters keep the gain above 82 dB there.
- The model, its SFDR and agreement rows and the noise stretch row are not built yet.
- Only the OTA core is drawn. The capacitors, switches and clock generator are schematics whose wire loads are estimates.

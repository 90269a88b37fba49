# Trisca datasheet

Trisca is a flip-around sample-and-hold with a gain of two for the I/Q baseband ADC driver of a narrowband receiver, built from the 1.2 V MOS devices of IHP SG13G2. It samples while the clock is high and drives the ADC's 1 pF sampling capacitor while the clock is low, at 10 MS/s, from 1.14 to 1.26 V and −40 to 85 C.

## Operation

| Phase | Switches closed | Result |
|---|---|---|
| p1 (clk high) | in to a, in to b, x to out while p1e is high | the OTA holds x at vcmi + Vos in unity gain, and Cs and Cf store in − (vcmi + Vos) |
| p1e falls, then p1 | x to out opens first | bottom-plate sampling, so the charge that the x switch injects does not depend on the signal |
| p2 (clk low) | a to vcm, b to out | out = 2 in − vcm, with the OTA offset and low-frequency noise cancelled to within 1/A |

Every hold starts from out = vcmi + Vos, so the OTA slews from vcmi towards the new output. The hold-phase feedback factor is Cf / (Cs + Cf + Cin), close to one half. The static gain error is about (Cs + Cf + Cin) / (Cf A), or 2.05/A.

## Blocks

| Block | Cell | Form | Contents |
|---|---|---|---|
| Stage | trisca | hand-written SPICE | the blocks below and the five switches |
| OTA with bias generator | ota_core | hand-written SPICE | one ota and one bias |
| Folded-cascode OTA | ota | xschem | M0 tail, M1/M2 NMOS pair, M9/M10 PMOS folding sources, M3/M4 PMOS cascodes, M5 to M8 high-swing NMOS cascode mirror |
| Bias generator | bias | xschem | 10 uA reference mirror, cascode bias diodes, quiet PMOS line, vcmi replica stack |
| Transmission gate | tgate | xschem | NMOS 24/0.35 um, PMOS 44/0.13 um |
| Capacitors | caps | xschem | Cs and Cf of four 0.25 pF cap_cmim units each, in two rows s f f s over f s s f |
| Clock generator | clkgen | xschem | NOR gates with non-overlap feedback taken after long-channel delay chains, p1 and p1b derived from delayed p1e and p1eb |

The top plate of every cap_cmim unit is on x, because the bottom plate carries the larger parasitic to substrate (about 7.1 aF/um2 in the kit's extraction rules) and a and b are driven nodes.

## Performance

Figures from the schematic with estimated wire loads, from `signoff run signoff/trisca.toml` on this revision. offset and supply are judged at tt only.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| settle_err_mv, error 40 ns into a hold | ≤ 0.4 | 0.043 | 0.125 | 0.071 | 0.043 | 0.288 |
| settle_ns (stretch) | ≤ 30 | 19.2 | 24.3 | 23.8 | 15.9 | 31.9 |
| gain_err_pct | ≤ 0.5 | 0.465 | 0.598 | 0.418 | 0.356 | 0.481 |
| pm_deg, hold loop | ≥ 60 | 72.8 | 73.7 | 81.0 | 71.3 | 68.5 |
| pm_sample_deg, sampling loop | ≥ 60 | 69.7 | 70.6 | 71.9 | 68.1 | 65.4 |
| gain_min_db, OTA over 0.5 Vpp | ≥ 60 | 51.2 | 44.3 | 51.5 | 54.4 | 51.0 |
| valid_us, start-up | ≤ 2 | 0.122 | none | 0.123 | 0.122 | 0.122 |
| gap_ns, clock non-overlap | ≥ 0.2 | 1.21 | 1.73 | 1.28 | 0.83 | 1.18 |
| lead_ns, p1e ahead of p1 | ≥ 0.2 | 0.68 | 0.92 | 0.76 | 0.50 | 0.61 |
| ron_max_ohm, switch over the output range | ≤ 500 | 134 | 238 | 400 | 80 | 93 |
| tau_sample_ns, sampling switch times 2 pF | ≤ 1 | 0.27 | 0.48 | 0.80 | 0.16 | 0.19 |
| idd_ma, whole stage while clocked | ≤ 1.0 at tt | 0.364 | 0.351 | 0.334 | 0.379 | 0.388 |
| vos_mv, sigma of 30 mismatch samples | ≤ 4 | 2.62 | | | | |

At ss_hot the start-up bench prints no value, because the late hold outputs differ by 397.6 mV for a 200 mV input step, which is the gain error of that corner and more than the 0.5% that the bench accepts. The SFDR, model agreement and noise rows wait for the Python model.

![Stage output at tt](plots/stage_tt.png)

The plot is made by `make stage` from the stage bench at tt. The output alternates between vdd/2 + 0.2 V and vdd/2 − 0.2 V, and returns to vcmi in every sampling phase.

## Design at 1.2 V

**Input common mode.** An NMOS pair with its inputs at vdd/2 leaves the tail in triode at 1.14 V. The OTA's non-inverting input therefore sits at vcmi, which the bias generator makes from a diode-connected replica of M1 above a replica of M0 held just below its knee, so that vcmi tracks VGS1 + Vdsat0 over the corners. The capacitors block the difference between vcmi and the output common mode.

**Cascode bias voltages for swing.** The output range is vdd/2 ± 0.25 V, 0.32 to 0.82 V at 1.14 V, which leaves about 0.16 V for each device of the two output stacks. In moderate inversion a device saturates at about 2UT√(IC + 1/4) + 3UT rather than at its square-law overdrive, so M3 to M10 run at an inversion coefficient of 1 or less. vbnc and vbpc come from diode-connected bias devices that run at 11 to 12 times the current density of M6 and M4, far below a quarter of their partners' W/L per unit current. They were sized from the kit's VGS against current (`make characterise`) for a margin of 30 mV or more on M8 and M10 at 85 C and at ss_cold, and the ota_dc bench prints those margins at both ends of the range.

**Channel lengths between gain and speed.** The kit's low-voltage NMOS has an intrinsic gain of only about 20 at L = 0.5 um, 25 at 1 um and 31 at 2 um, so the NMOS side of the output resistance limits the gain. M5 to M8 run at 1.2 um. Longer mirror and cascode devices raise the gain slowly, while their gate area grows with L squared and costs phase margin, and at 2 um the gate of M5 put a slow pole on its source node that broke settling at ff_hot. The attempts are recorded in the design failures record. M9/M10 run at 1 um and M3/M4 at 0.5 um. The input pair runs at 0.25 um and an inversion coefficient of 0.7, for gm per unit current with a small input capacitance. With half the currents of the first budget (106 uA tail, 113 uA in each folding source) the devices shrink, and the phase margin gained was spent on length.

**Quiet bias line.** The folding nodes kick vbp at every hold start, and vbp recovers slowly on the gates of M9 and M10. The branches that make vbn, vbnc and vcmi take their gate from a separate PMOS diode (vbp_quiet), because vcmi follows vbp with a gain of about −2.5 and any change of vcmi during a hold appears twice over at the output.

**Switches.** At 1.14 V and −40 C the thresholds of a minimum-length transmission gate add up to about 1 V. The NMOS of the gate uses L = 0.35 um, whose threshold is about 0.12 V lower than at 0.13 um (reverse short-channel effect), and the PMOS the shortest length, which gives the most conductance per unit of gate capacitance near 0.65 V.

## Limitations

- DC gain is 44.3 to 54.4 dB against the 60 dB row. The first cut and six recorded later attempts (a bias change and five resizings of the classic topology) did not reach it, and the analysis in the design failures record shows why. The gain error of 0.598% at ss_hot follows from it.
- The sampling switches' resistance varies by a factor of 3.5 over the input range at ss_cold (`ron_sample_spread_pct` in the tgate_ron bench), so the tracking error depends on the signal there. The planned model leaves this out.
- The output droops during a long hold, by 0.27 mV/us at ff_hot and 0.09 mV/us at ss_hot in the stage bench of the same run, from leakage into x. The 1 us hold's final value therefore carries about 0.25 mV of the settle figure at ff_hot, and about 3 ns of the 31.9 ns settle_ns there: measured against a line fitted to the last 400 ns of the long hold, the stage bench's settle_line_ns at ff_hot is 28.9 ns (`signoff sim signoff/trisca.toml stage --corner ff_hot` on the schematic; no row reads it). In use, a hold lasts 50 ns and the drift in it is about 0.014 mV.
- Every figure is from the schematic with estimated wire loads. The OTA core is not drawn or extracted yet.

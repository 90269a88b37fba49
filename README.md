# Trisca

Trisca is a switched-capacitor sampling stage with a gain of exactly two, for the I/Q baseband ADC driver of a narrowband receiver. It is built from the 1.2 V MOS devices of IHP SG13G2 and drives the ADC's 1 pF sampling capacitor at 10 MS/s, where it must settle to 0.1% (0.4 mV) within 40 ns of each hold phase.

The stage is a flip-around sample-and-hold with bottom-plate sampling. While the clock is high (p1), the input charges both capacitors and the OTA sits in unity gain on the summing node x, so the capacitors also store the OTA's offset. The x switch opens first (p1e), so the charge it leaves does not depend on the signal, and a dummy on x takes most of that charge back. While the clock is low (p2), Cf flips across the OTA and Cs returns to vcm, which gives out = 2 in − vcm. The feedback factor in the hold phase is close to one half.

```
            p1                      p2
   in ──o/o──┬── a ──┤├ Cs ──┐   a ──o/o── vcm
   in ──o/o──┼── b ──┤├ Cf ──┤   b ──o/o── out
             │               x ──────── inn ┐
             │        p1e: x ──o/o── out    ├─ OTA ── out ── 1 pF (ADC)
             │                 vcmi ─── inp ┘
   clk ── clock generator ── p1 p1b p1e p1eb p2 p2b
   iref ── bias generator ── vbn vbp vbpc vbnc vcmi
```

The OTA is a single-ended folded cascode (NMOS input pair, PMOS folding sources and cascodes, high-swing NMOS cascode mirror) whose two output cascodes are gain-boosted by folded-cascode boosters, because the kit's 1.2 V devices cannot give 60 dB across the output range in two stacked levels. Its input common mode vcmi comes from replicas of the input device and the tail in the bias generator, because an NMOS pair at vdd/2 would leave its tail in triode at 1.14 V. The switches are CMOS transmission gates, the one on x a T-switch that keeps leakage out of the summing node, with a half-size dummy beside its gate on x, and the capacitors are cap_cmim unit cells. The non-overlapping clock generator is built from transistors and driven by the bench clock.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.14 to 1.26 V, −40 to 85 C |
| in | input | signal, sampled while clk is high |
| vcm | input | the ADC's common-mode reference, vdd/2, from 300 ohm or less with 10 pF at the port |
| out | output | 2 in − vcm while clk is low, into the ADC's switched 1 pF (see the datasheet for its timing) |
| clk | input | 10 MS/s bench clock, high samples and low holds, low for 48.9 ns or more (a 50% duty cycle meets this), because p2 rises up to 8.85 ns after clk falls (ss_hot, CI's run of revision cf4c529) and settle is read 40 ns later |
| iref | input | 10 uA reference current sunk into the stage |

## Results

Every figure below comes from CI's run of `signoff run` on every configuration in signoff/, on a clean clone of revision cf4c529 with an empty HOME, which took 59 minutes and exited 0. The configurations of the drawn leaves (trisca_core, trisca_caps, trisca_tgate, trisca_clkgen) end in SIGNOFF PASS. trisca ends in SIGNOFF OPEN: every binding row of the specification is met, and the one row that is missed, margin_min of the project's own, stands in signoff/pending with its best figure. Every leaf in the run is the extracted layout (drawn by its script in layout/ and extracted by signoff), and the routes between the blocks are estimated loads. The stage bench drives vcm from 100 ohm with 10 pF, loads out with the ADC's 1 pF behind a switch that closes 5 ns after clk falls, drives holds to both ends of the 0.5 Vpp range, and reads settle 40 ns after p2 rises. sfdr, model_agreement and noise come from the model (model/trisca.py) on block simulations of the stage at the corner. The worst corner is the one that sets the figure, over the five corners of the specification and ss_cold_hv (ss, 1.26 V, −40 C), a corner of the project's own. The datasheet gives every corner.

| Row | Limit | tt | Worst | Status |
|---|---|---|---|---|
| settle, error 40 ns into a hold | ≤ 0.4 mV | 0.032 | 0.111 (ss_hot) | met |
| pm, hold-phase loop | ≥ 60 deg | 74.1 | 70.9 (ff_hot) | met |
| pm_sample, sampling-phase loop with the ADC's 1 pF on out | ≥ 60 deg | 67.5 | 63.9 (ff_hot) | met |
| dc_gain, lowest over 0.5 Vpp | ≥ 60 dB | 89.5 | 84.3 (ss_hot) | met |
| function, gain error | ≤ 0.5% | 0.011 | 0.030 (ss_cold) | met |
| startup, time to valid hold samples | ≤ 2 us | 0.120 | 0.120 (ss_hot) | met |
| clk_gap, non-overlap | ≥ 0.2 ns | 1.40 | 0.94 (ff_cold) | met |
| clk_lead, p1e ahead of p1 | ≥ 0.2 ns | 1.59 | 1.15 (ff_cold) | met |
| sfdr (model), 0.5 Vpp at 1.006 MHz | ≥ 60 dB | 89.2 | 69.2 (ss_cold) | met |
| model_agreement, each direction | ≤ 4 ns | 1.38 | 3.53 (ss_hot) | met |
| settle_30ns (stretch) | ≤ 30 ns | 27.9 | 29.7 (ss_hot) | not met (ss_hot) |
| noise (stretch), estimate | ≤ 200 uVrms | 425 | 489 (ff_hot) | not met |
| stage_offset (own), at the input | −2 to 2 mV | −0.59 | −0.67 (ff_cold) | met |
| margin_min (own), signal path | ≥ 20 mV | 14.4 | −14.8 (ff_hot) | open |
| offset, OTA, sigma of 30 samples | ≤ 4 mV | 2.29 | tt only | met |
| supply, OTA, bias and clock generator | ≤ 1.0 mA | 0.488 | tt only | met |
| function_tt, gain error | ≤ 0.5% | 0.011 | tt only | met |
| stage_offset_sigma (own), sigma of 30 samples | ≤ 4 mV | 0.05 | tt only | met |

The settle_30ns stretch row is not met at ss_hot. The stage bench changes its input 5 ns after clk falls, before p2 rises there, which shortens its settling times, and with the input held through the hold ss_hot takes 34.7 ns (a copy of the stage bench's deck, `signoff sim` at ss_hot on the sources of revision 2ca7427, described in the datasheet's Performance). The noise stretch row is not met, because the current sources of the folded cascode add their noise to the pair's. pm_sample is measured with the ADC's 1 pF on out. With the ADC's switch open, as it is while clk is high, the sampling loop's margin is 57.2 deg at ff_hot (a copy of the loop bench, `signoff sim` at ff_hot on the sources of revision 2ca7427, described in the datasheet's Performance).

The project adds rows of its own beyond those above: switch_ron and switch_tau on one transmission gate, boost_pm, boost_gain and boost_input_margin on the boosters, the stage's offset with its mismatch run, and cap_ratio and x_parasitic on the drawn capacitor array. The datasheet gives each at every corner. signoff/pending also lists the two stretch rows that are not met, two items where the sign-off's tools check less than the rule or misstate the drawing (the kit's LU.b, for which layout/latchup.py stands in, and the extraction's junction areas of shorted devices, for which `make dummy-check` stands in), the space beside wide lines, which the kit's deck checks, and the fully differential version, which is not built.

![Stage output at tt](doc/plots/stage_tt.png)

## Using it

The project needs ngspice, xschem, Magic, Netgen and `signoff` on PATH and the IHP SG13G2 kit under $PDK_ROOT. signoff is the sign-off command that judges every row of the specification, and the project needs it as a tool. Its last line is the verdict, and only a run whose last line reads SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN passed every check that is not listed in signoff/pending.

The specification's limits are in signoff/trisca.limits.toml, a copy of the locked file that signoff/trisca.toml includes. Rows of the project's own stand in signoff/trisca.toml after it. Each `signoff run` leaves its results in build/signoff/NAME/ (report.json, spec/table.md and spec/values.csv, and each run's deck and log), and `signoff sim` leaves a single bench's in build/signoff/NAME.sim.BENCH/.

| Command | What it does |
|---|---|
| `make test` | installs the Python packages, builds the netlists and the layouts, measures LU.b on every drawn cell (`make latchup`), runs the tests in tests/ and `signoff run` on every configuration in signoff/ (the stage in signoff/trisca.toml, and each drawn leaf's DRC, LVS and row in its own); .ci/run calls it |
| `make stage` | simulates the whole stage at tt and plots its output into build/plots/stage_tt.png (`make stage STAGE_PLOT=doc/plots/stage_tt.png` refreshes the committed plot) |
| `make layout` | draws every leaf with Magic from its script, layout/CELL.tcl, into build/layout/CELL.gds |
| `make latchup` | the distance from every point of every N+ area outside an NWell to the nearest substrate tie, on every drawn cell (layout/latchup.py) |
| `make psrr` | the supply rejection at every corner, a bench that no row reads and that `signoff run` therefore leaves out |
| `make vcm-sweep` | the stage over the vcm source's resistance at tt and ss_hot, into doc/vcm_sweep.md |
| `make dummy-check` | the stage at every corner with tgate_dummy from its schematic, whose junction areas are the drawn ones (the extraction misstates them; signoff/pending) |
| `make sine-check` | a transistor sine at tt and ss_cold beside the model's, into doc/sine_check.md |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges, into build/crossings (recorded in doc/crossings.md) |
| `make model-records` | the model's 16384-sample spectrum and static linearity at every corner, from the folders of the last `make test`, into doc/model_records.md |
| `make plots`, `make layout-plot` | the datasheet's curves from the same folders, and the pictures of the drawn leaves |
| `make characterise` | device characterisation, outside CI |

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells (ota, boostn, boostp, bias, tgate, tgate_x, tgate_dummy, caps, clkgen) as xschem schematics and symbols, with the reason for each device size beside it |
| spice/ | hand-written levels: ota_core (OTA with its bias generator) and trisca (the stage, its switches and the sampling switch of two gates) |
| layout/ | one Magic script a drawn leaf (ota_core, caps, tgate, tgate_x, tgate_dummy, clkgen), the latch-up measurement and a description of the drawn leaves |
| benches/ | ngspice decks, one a bench (the capacitor array's among them), the command benches (model, boost, margins), the ADC's load (adc.spi), the measurement code that the benches call, and the corners of the crossing and sine runs |
| model/ | the Python model of the stage (trisca.py) |
| scripts/ | device characterisation, the records of the model, the vcm sweep and the sine check, and the plots |
| signoff/ | the sign-off configurations (the stage, and each drawn leaf alone: trisca_core, trisca_caps, trisca_tgate, trisca_clkgen), the locked limits copy and the pending list |
| tests/ | pytest tests of the model, the measurement code, the latch-up measurement and the benches' netlist handling, and the planted faults (two in circuits, two in the layouts, one in the clock generator) |
| doc/ | the datasheet, the design review, the failure record, the records of runs outside CI, and the plots |
| .ci/ | the CI script, which installs what it needs and runs `make test` |

## Documents

doc/datasheet.md is the reference manual: every row at every corner with the run that made it, the ADC interface, the model and its error budget, the design report at 1.2 V and the planted faults. doc/design_review.rst keeps the faults found in the architecture and in the built stage, each with its fix and the test or run that covers it. doc/failures.md records each design failure with its cause and fix. layout/README.md describes the drawn leaves. doc/crossings.md, doc/vcm_sweep.md, doc/sine_check.md and doc/model_records.md are records of runs outside CI.

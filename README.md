# Trisca

Trisca is a switched-capacitor sampling stage with a gain of exactly two, for the I/Q baseband ADC driver of a narrowband receiver. It is built from the 1.2 V MOS devices of IHP SG13G2 and drives the ADC's 1 pF sampling capacitor at 10 MS/s, where it must settle to 0.1% (0.4 mV) within 40 ns of each hold phase.

The stage is a flip-around sample-and-hold with bottom-plate sampling. While the clock is high (p1), the input charges both capacitors and the OTA sits in unity gain on the summing node x, so the capacitors also store the OTA's offset. The x switch opens first (p1e), so the charge it injects does not depend on the signal. While the clock is low (p2), Cf flips across the OTA and Cs returns to vcm, which gives out = 2 in − vcm with the offset cancelled to within 1/A. The feedback factor in the hold phase is close to one half.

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

The OTA is a single-ended folded cascode (NMOS input pair, PMOS folding sources and cascodes, high-swing NMOS cascode mirror) whose two output cascodes are gain-boosted by folded-cascode boosters, because the kit's 1.2 V devices cannot give 60 dB across the output range in two stacked levels. Its input common mode vcmi comes from replicas of the input device and the tail in the bias generator, because an NMOS pair at vdd/2 would leave its tail in triode at 1.14 V. The switches are CMOS transmission gates, the one on x a T-switch that keeps leakage out of the summing node, and the capacitors are cap_cmim unit cells. The non-overlapping clock generator is built from transistors and driven by the bench clock.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.14 to 1.26 V, −40 to 85 C |
| in | input | signal, sampled while clk is high |
| vcm | input | the ADC's common-mode reference, vdd/2 |
| out | output | 2 in − vcm while clk is low, into 1 pF |
| clk | input | 10 MS/s bench clock, high samples and low holds |
| iref | input | 10 uA reference current sunk into the stage |

## Results

Every figure below comes from CI's run of `signoff run` on signoff/trisca.toml and signoff/trisca_core.toml, on a clean clone of revision acc79cf, which took 16 minutes. Both configurations end in SIGNOFF PASS. The OTA core in the run is the extracted layout (drawn by layout/ota_core.tcl and extracted by signoff), and the capacitors, switches and clock generator are schematics with estimated wire loads. sfdr, model_agreement and noise come from the model (model/trisca.py) on block simulations of that extracted core. The worst corner is the one that sets the figure, over the five corners of the specification and ss_cold_hv (ss, 1.26 V, −40 C), a corner of the project's own. The datasheet gives every corner.

| Row | Limit | tt | Worst | Status |
|---|---|---|---|---|
| settle, error 40 ns into a hold | ≤ 0.4 mV | 0.032 mV | 0.113 mV (ff_hot) | met |
| pm, hold-phase loop | ≥ 60 deg | 73.5 deg | 70.0 deg (ff_hot) | met |
| pm_sample, sampling-phase loop | ≥ 60 deg | 69.0 deg | 65.7 deg (ff_hot) | met |
| dc_gain, lowest over 0.5 Vpp | ≥ 60 dB | 89.5 dB | 84.3 dB (ss_hot) | met |
| offset, sigma of 30 samples | ≤ 4 mV | 2.30 mV | tt only | met |
| supply, OTA, bias and clock generator | ≤ 1.0 mA | 0.486 mA | tt only | met |
| function_tt, gain error | ≤ 0.5% | 0.004% | tt only | met |
| function, gain error | ≤ 0.5% | 0.004% | 0.031% (ss_cold) | met |
| startup, time to valid hold samples | ≤ 2 us | 0.122 us | 0.123 us (ss_hot) | met |
| clk_gap, non-overlap | ≥ 0.2 ns | 1.20 ns | 0.83 ns (ff_cold) | met |
| clk_lead, p1e ahead of p1 | ≥ 0.2 ns | 0.69 ns | 0.51 ns (ff_cold) | met |
| sfdr (model), 0.5 Vpp at 1.006 MHz | ≥ 60 dB | 96.9 dB | 71.4 dB (ss_cold) | met |
| model_agreement, model against transistors | ≤ 4 ns | 3.12 ns | 3.53 ns (ss_hot) | met |
| settle_30ns (stretch) | ≤ 30 ns | 21.4 ns | 27.5 ns (ss_hot) | met |
| noise (stretch), estimate from .noise and kT/C | ≤ 200 uVrms | 376 uVrms | 439 uVrms (ff_hot) | not met |

The project adds rows of its own. switch_ron (one transmission gate's worst on-resistance over the output range, at most 500 ohm) reads 134 ohm at tt and 400 ohm at ss_cold, and switch_tau (one gate's resistance over the sampling range times 2 pF, at most 1 ns) reads 0.27 ns at tt and 0.80 ns at ss_cold; each sampling switch has two gates in parallel. boost_pm (each booster's own loop, at least 60 degrees) reads 66.3 degrees at tt and 61.7 degrees at ss_cold_hv, boost_gain (each booster's gain at both range ends, at least 34 dB) reads 40.7 dB at tt and 36.6 dB at ff_hot, and boost_input_margin (the boosters' input devices' saturation margin, at least 50 mV) reads 278 mV at tt and 182 mV at ff_hot. The noise stretch row is not met, as the plan expected, because the current sources of the folded cascode add their noise to the pair's. The datasheet (doc/datasheet.md) gives every corner, the model's error budget, the schematic's figures beside the extracted ones, the design report at 1.2 V and the planted faults; layout/README.md describes the drawn core; doc/crossings.md records the runs at the crossings of the supply, temperature and passive ranges, and doc/model_records.md the model's long records.

![Stage output at tt](doc/plots/stage_tt.png)

## Using it

The project needs ngspice, xschem, Magic, Netgen and `signoff` on PATH and the IHP SG13G2 kit under $PDK_ROOT. signoff is the sign-off command that judges every row of the specification. Only a run whose last line reads SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN passed every check that is not listed in signoff/pending. signoff/pending still lists one item of the project's own: the layout-rule script that the specification asks for, with the reason it is not written.

| Command | What it does |
|---|---|
| `make stage` | installs the Python packages, builds the netlists, simulates the whole stage at the typical corner and plots its output into doc/plots/stage_tt.png |
| `make layout` | draws the OTA core with Magic from layout/ota_core.tcl into build/layout/ota_core.gds |
| `make test` | installs the Python packages, builds the netlists and the layout, runs the tests in tests/ and `signoff run` on every configuration in signoff/ (the stage in signoff/trisca.toml, the drawn core's DRC, LVS and gain in signoff/trisca_core.toml) |

Other targets: `make crossings` (each block's shortest bench at the crossings of the specification's ranges on the extracted core, outside CI, recorded in doc/crossings.md), `make model-records` (the model's 16384-sample spectrum and its static linearity at every corner, from the model bench's block simulations of the last `make test` or `make signoff`, into doc/model_records.md), `make plots` (the datasheet's curves from the same run), `make layout-plot` (the picture of the drawn core in doc/plots, with the klayout module of $PYTHON_EXE), `make characterise` (device characterisation, outside CI), `make cells` (netlists).

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells (ota, boostn, boostp, bias, tgate, caps, clkgen) as xschem schematics and symbols, with the reason for each device size beside it |
| spice/ | hand-written levels: ota_core (OTA with its bias generator) and trisca (the stage, its switches and the sampling switch of two gates) |
| layout/ | the Magic script that draws ota_core, and a description of the drawn core |
| benches/ | ngspice decks, one a bench, the command benches (model, boost, margins), the measurement code that the benches call, and the crossing corners |
| model/ | the Python model of the stage (trisca.py) |
| scripts/ | device characterisation, the model's long records, and the plots |
| signoff/ | the sign-off configurations (the stage, and the drawn core alone), the locked limits copy and the pending list |
| tests/ | pytest tests of the model, the measurement code and the benches' netlist handling, and the planted faults (two in circuits, one in the layout, one in the clock generator) |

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

Every figure below is from the extracted OTA core (drawn by layout/ota_core.tcl, extracted by signoff; the capacitors, switches and clock generator are schematics with estimated wire loads), made by CI's run of `signoff run` on signoff/trisca.toml and signoff/trisca_core.toml on a clean clone of revision 32c42a1, in 12 minutes 24 seconds. The stage's run ends in SIGNOFF OPEN with only the model's rows open, and the drawn core's (DRC, LVS, dc_gain on the extracted core, the layout fault) in SIGNOFF PASS. The worst corner is the one that sets the figure, over the five corners of the specification and ss_cold_hv (ss, 1.26 V, −40 C), a corner of the project's own. The schematic's figures are in the datasheet. Rows marked pending are listed, with their reasons, in signoff/pending.

| Row | Limit | tt | Worst | Status |
|---|---|---|---|---|
| settle, error 40 ns into a hold | ≤ 0.4 mV | 0.021 mV | 0.113 mV (ff_hot) | met |
| pm, hold-phase loop | ≥ 60 deg | 73.1 deg | 69.6 deg (ff_hot) | met |
| pm_sample, sampling-phase loop | ≥ 60 deg | 69.6 deg | 66.1 deg (ff_hot) | met |
| dc_gain, lowest over 0.5 Vpp | ≥ 60 dB | 89.5 dB | 84.3 dB (ss_hot) | met |
| offset, sigma of 30 samples | ≤ 4 mV | 2.30 mV | tt only | met |
| supply, OTA, bias and clock generator | ≤ 1.0 mA | 0.484 mA | tt only | met |
| function_tt, gain error | ≤ 0.5% | 0.006% | tt only | met |
| function, gain error | ≤ 0.5% | 0.006% | 0.049% (ss_cold_hv) | met |
| startup, time to valid hold samples | ≤ 2 us | 0.122 us | 0.123 us (ss_hot) | met |
| clk_gap, non-overlap | ≥ 0.2 ns | 1.21 ns | 0.83 ns (ff_cold) | met |
| clk_lead, p1e ahead of p1 | ≥ 0.2 ns | 0.67 ns | 0.49 ns (ff_cold) | met |
| sfdr (model) | ≥ 60 dB | | | pending, the model is not built |
| model_agreement | ≤ 4 ns | | | pending, the model is not built |
| settle_30ns (stretch) | ≤ 30 ns | 20.9 ns | 26.9 ns (ss_hot) | met |
| noise (stretch) | ≤ 200 uVrms | | | not measured, the model is not built |

The project adds rows of its own. switch_ron (worst on-resistance over the output range, at most 500 ohm) reads 134 ohm at tt and 400 ohm at ss_cold, and switch_tau (sampling-switch resistance times 2 pF, at most 1 ns) reads 0.27 ns at tt and 0.80 ns at ss_cold. boost_pm (each booster's own loop, at least 60 degrees) reads 66.3 degrees at tt and 61.7 degrees at ss_cold_hv, boost_gain (each booster's gain at both range ends, at least 34 dB) reads 40.7 dB at tt and 36.6 dB at ff_hot, and boost_input_margin (the boosters' input devices' saturation margin, at least 50 mV) reads 278 mV at tt and 182 mV at ff_hot. The datasheet (doc/datasheet.md) gives every corner, the schematic's figures beside the extracted ones, and explains the design; layout/README.md describes the drawn core; doc/crossings.md records the runs at the crossings of the supply, temperature and passive ranges.

![Stage output at tt](doc/plots/stage_tt.png)

## Using it

The project needs ngspice, xschem, Magic, Netgen and `signoff` on PATH and the IHP SG13G2 kit under $PDK_ROOT. signoff is the sign-off command that judges every row of the specification. Only a run whose last line reads SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN passed every check that is not listed in signoff/pending.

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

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

The OTA is a single-ended folded cascode (NMOS input pair, PMOS folding sources and cascodes, high-swing NMOS cascode mirror). Its input common mode vcmi comes from replicas of the input device and the tail in the bias generator, because an NMOS pair at vdd/2 would leave its tail in triode at 1.14 V. The switches are CMOS transmission gates and the capacitors are cap_cmim unit cells. The non-overlapping clock generator is built from transistors and driven by the bench clock.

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

Every figure below is from the schematic (no layout is drawn yet), made by `signoff run signoff/trisca.toml` on the netlists of this revision, a run that ends in SIGNOFF OPEN. The worst corner is the one that sets the figure. Rows marked pending are listed, with their reasons, in signoff/pending.

| Row | Limit | tt | Worst | Status |
|---|---|---|---|---|
| settle, error 40 ns into a hold | ≤ 0.4 mV | 0.043 mV | 0.288 mV (ff_hot) | met on the schematic, extracted OTA pending |
| pm, hold-phase loop | ≥ 60 deg | 72.8 deg | 68.5 deg (ff_hot) | met on the schematic, extracted OTA pending |
| pm_sample, sampling-phase loop | ≥ 60 deg | 69.7 deg | 65.4 deg (ff_hot) | met on the schematic, extracted OTA pending |
| dc_gain, lowest over 0.5 Vpp | ≥ 60 dB | 51.2 dB | 44.3 dB (ss_hot) | pending, unmet |
| offset, sigma of 30 samples | ≤ 4 mV | 2.62 mV | tt only | met |
| supply, OTA, bias and clock generator | ≤ 1.0 mA | 0.364 mA | tt only | met |
| function_tt, gain error | ≤ 0.5% | 0.465% | tt only | met |
| function, gain error | ≤ 0.5% | 0.465% | 0.598% (ss_hot) | pending, unmet at ss_hot |
| startup, time to valid hold samples | ≤ 2 us | 0.122 us | no value at ss_hot | pending at ss_hot |
| clk_gap, non-overlap | ≥ 0.2 ns | 1.21 ns | 0.83 ns (ff_cold) | met |
| clk_lead, p1e ahead of p1 | ≥ 0.2 ns | 0.68 ns | 0.50 ns (ff_cold) | met |
| sfdr (model) | ≥ 60 dB | | | pending, the model is not built |
| model_agreement | ≤ 4 ns | | | pending, the model is not built |
| settle_30ns (stretch) | ≤ 30 ns | 19.2 ns | 31.9 ns (ff_hot) | unmet at ff_hot |
| noise (stretch) | ≤ 200 uVrms | | | not measured, the model is not built |

The project adds two rows of its own for the switch budgets: switch_ron (worst on-resistance over the output range, at most 500 ohm) reads 134 ohm at tt and 400 ohm at ss_cold, and switch_tau (sampling-switch resistance times 2 pF, at most 1 ns) reads 0.27 ns at tt and 0.80 ns at ss_cold. The datasheet (doc/datasheet.md) gives every corner and explains the design.

![Stage output at tt](doc/plots/stage_tt.png)

## Using it

The project needs ngspice, xschem and `signoff` on PATH and the IHP SG13G2 kit under $PDK_ROOT. signoff is the sign-off command that judges every row of the specification. Only a run whose last line reads SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN passed every check that is not listed in signoff/pending.

| Command | What it does |
|---|---|
| `make stage` | installs the Python packages, builds the netlists, simulates the whole stage at the typical corner and plots its output into doc/plots/stage_tt.png |
| `make test` | installs the Python packages, builds the netlists, runs the tests in tests/ and `signoff run` on every configuration in signoff/ |

Other targets: `make characterise` (device characterisation, outside CI), `make schematics` (regenerates the xschem leaves from their .cir sources), `make cells` (netlists).

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells (ota, bias, tgate, caps, clkgen). Each .sch and .sym is generated by xschem/schgen.py from the .cir beside it, which carries the reason for each device size |
| spice/ | hand-written levels: ota_core (OTA with its bias generator) and trisca (the stage) |
| benches/ | ngspice decks, one a bench |
| model/ | measurement code that the benches call, device characterisation and plots |
| signoff/ | the sign-off configuration, the locked limits copy and the pending list |
| tests/ | pytest tests of the measurement code and the schematic generator |
| doc/ | design review, design failures, plots |

# Crossing runs

The five sign-off corners in signoff/trisca.toml pair slow process with the low supply and fast process with the high supply, and the resistors, capacitors and HBTs follow the transistors. The specification's ranges (1.14 to 1.26 V, −40 to 85 C) also allow the crossings below. Before the corners count as closed, each block's shortest bench is run once at every crossing, outside CI.

| Corner | Process | Supply | Temperature | res, cap, hbt |
|---|---|---|---|---|
| ss_cold_hv | ss | 1.26 V | −40 C | wcs |
| ff_hot_lv | ff | 1.14 V | 85 C | bcs |
| ss_hot_bcs | ss | 1.14 V | 85 C | bcs |
| ff_cold_wcs | ff | 1.26 V | −40 C | wcs |

## Running

benches/crossings.toml includes signoff/trisca.toml and adds the four corners, so the benches and limits are those of the sign-off. It is kept out of signoff/ because CI runs every configuration there. `make crossings` runs

    signoff sim benches/crossings.toml BENCH --corner CORNER --schematic --out build/crossings/BENCH.CORNER

for the benches ota_dc, boost, tgate_ron, clkgen, stage and loop at each crossing, two at a time and with loop last. The printed lines are collected in build/crossings/summary.txt. The target fails when any run exits non-zero, which a missed row also causes. Rows that the specification sets at tt alone (function_tt, supply) are printed at every named corner and are left out here.

## Results

Every figure is from the schematic with estimated wire loads. The runs were made on 2026-12-25 at revision 34bfb09 with uncommitted changes. `make crossings` ran at 13:00 UTC, when the working tree differed from 34bfb09 only in benches/loop.sp, which was being repaired, in documents, in the Makefile and in benches/crossings.toml. The loop bench was rerun at 13:12 UTC with the repaired benches/loop.sp, which was still uncommitted.

| Figure | Bench | Limit | ss_cold_hv | ff_hot_lv | ss_hot_bcs | ff_cold_wcs |
|---|---|---|---|---|---|---|
| settle_err_mv | stage | ≤ 0.4 mV | **0.456, missed** | 0.044 | 0.135 | 0.037 |
| settle_ns (stretch) | stage | ≤ 30 ns | **41.2, missed** | 22.8 | **30.8, missed** | 23.3 |
| gain_err_pct | stage | ≤ 0.5 % | 0.065 | 0.036 | 0.016 | 0.003 |
| pm_deg | loop | ≥ 60 deg | 76.7 | 72.1 | 73.9 | 76.2 |
| pm_sample_deg | loop | ≥ 60 deg | 73.3 | 69.4 | 70.3 | 74.4 |
| gain_min_db | ota_dc | ≥ 60 dB | 95.2 | 83.1 | 84.7 | 95.1 |
| boost_pm_deg | boost | ≥ 60 deg | 67.4 | 64.9 | 68.2 | 66.0 |
| boost_gain_db | boost | ≥ 34 dB | 44.7 | 36.3 | 38.9 | 42.9 |
| gap_ns | clkgen | ≥ 0.2 ns | 1.09 | 1.31 | 1.73 | 0.83 |
| lead_ns | clkgen | ≥ 0.2 ns | 0.60 | 0.69 | 0.91 | 0.49 |
| ron_max_ohm | tgate_ron | ≤ 500 ohm | 197 | 113 | 238 | 80 |
| tau_sample_ns | tgate_ron | ≤ 1 ns | 0.39 | 0.23 | 0.48 | 0.16 |

Three figures miss their limits:

- settle_err_mv at ss_cold_hv is 0.456 mV against 0.4 mV (row settle).
- settle_ns at ss_cold_hv is 41.2 ns against the 30 ns stretch goal, for the same reason.
- settle_ns at ss_hot_bcs is 30.8 ns. The settle_30ns row is a stretch goal and gates nothing. The cause was not analysed.

## Settling at ss_cold_hv

In the same configuration the stage bench reads 0.106 mV and 28.9 ns at ss_cold, which differs from ss_cold_hv only in its 1.14 V supply. At ss_cold_hv the output has a slow tail in every hold. About 2 ns into the hold, the vcmi line (the OTA's non-inverting input) is pulled 8 mV low, from 0.7090 V to 0.7009 V, and recovers with a time constant of about 8 ns. The output follows vcmi about 3.5 times over. At 20 ns into a hold, vcmi is still 1.28 mV from its value at 45 ns, against 0.14 mV at ss_cold.

As a diagnostic, 100 pF was added from vcmi to ground in a copy of the run deck, outside the project. That removed the tail. The output then moved by 0.002 mV between 35 and 45 ns into the hold, against 0.53 mV without the capacitor. So the slow recovery of the vcmi line at slow process, cold and the high supply sets both figures. Why vcmi recovers more slowly at 1.26 V than at 1.14 V was not analysed.

## Failed runs

In the recorded `make crossings` run, the loop bench failed at all four crossings with the ngspice error `Error: phase.txt: no such variable.` The uncommitted benches/loop.sp was being repaired at that time. The rerun after the repair, at 13:12 UTC, gave the loop figures in the table, and every other bench ran at every crossing.

## Operating margins

The ota_dc bench prints each cascode's margin, V_DS − V_DSsat, at both ends of the output range. No row reads these margins. At ff_hot_lv the margin of M8 is −8.1 mV at the low end and −7.7 mV at the high end, so M8 is just out of saturation. M4 keeps 3.1 mV at the high end. gain_min_db still reads 83.1 dB there because the boosters hold the cascodes. At the other crossings every margin is 11.7 mV or more.

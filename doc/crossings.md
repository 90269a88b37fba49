# Crossing runs

The specification's five corners pair slow process with the low supply and fast process with the high supply, and the resistors, capacitors and HBTs follow the transistors. The specification's ranges (1.14 to 1.26 V, −40 to 85 C) also allow the crossings below. Before the corners count as closed, each block's shortest bench is run once at every crossing, outside CI.

| Corner | Process | Supply | Temperature | res, cap, hbt |
|---|---|---|---|---|
| ss_cold_hv | ss | 1.26 V | −40 C | wcs |
| ff_hot_lv | ff | 1.14 V | 85 C | bcs |
| ss_hot_bcs | ss | 1.14 V | 85 C | bcs |
| ff_cold_wcs | ff | 1.26 V | −40 C | wcs |

## Running

benches/crossings.toml includes signoff/trisca.toml and adds three of the corners, so the benches and limits are those of the sign-off. It is kept out of signoff/ because CI runs every configuration there. The fourth crossing, ss_cold_hv, became a corner of signoff/trisca.toml after the first pass (below), so CI now runs it on every landing. `make crossings` runs

    signoff sim benches/crossings.toml BENCH --corner CORNER --out build/crossings/BENCH.CORNER

for the benches ota_dc, boost, tgate_ron, clkgen, stage and loop at each crossing, with every leaf extracted, CROSSING_JOBS at a time (two unless set) and with loop last. The printed lines are collected in build/crossings/summary.txt. The target fails when any run exits non-zero, which a missed row also causes. Rows that the specification sets at tt alone (function_tt, supply) are printed at every named corner and are left out here.

## Results

Every figure is from every leaf extracted (each drawn by its script in layout/ and extracted by signoff, with the routes between the blocks estimated in spice/trisca.spice), made by `make crossings CROSSING_JOBS=4` on 2026-12-26 from the sources of revision cf4c529, with the stage bench's switched ADC load and holds at both ends of the range, and the wells of the gate on x and its dummy on vcm. No figure misses its limit. The model bench is not run at the crossings. The earlier passes are in the history of this file (revisions 64bbcf1, on the schematic, c16ab82, with one gate a sampling switch, acc79cf, with a fixed 1 pF load, and f3492d2, with the core alone drawn).

| Figure | Bench | Limit | ss_cold_hv | ff_hot_lv | ss_hot_bcs | ff_cold_wcs |
|---|---|---|---|---|---|---|
| settle_err_mv | stage | ≤ 0.4 mV | 0.036 | 0.049 | 0.165 | 0.033 |
| settle_ns (stretch) | stage | ≤ 30 ns | 29.1 | 26.3 | 24.5 | 24.8 |
| gain_err_pct | stage | ≤ 0.5 % | 0.026 | 0.009 | 0.010 | 0.011 |
| offset_mv (stage_offset) | stage | ±2 mV | −0.53 | −0.53 | −0.43 | −0.60 |
| drift_mv_us | stage |  | 0.017 | 0.027 | 0.152 | 0.024 |
| pm_deg | loop | ≥ 60 deg | 75.3 | 71.0 | 72.7 | 75.0 |
| pm_sample_deg | loop | ≥ 60 deg | 68.5 | 63.9 | 64.7 | 69.6 |
| gain_min_db | ota_dc | ≥ 60 dB | 94.5 | 82.9 | 84.3 | 94.6 |
| boost_pm_deg | boost | ≥ 60 deg | 61.1 | 62.7 | 65.3 | 64.7 |
| boost_gain_db | boost | ≥ 34 dB | 44.6 | 36.3 | 38.9 | 42.9 |
| boostp unity-gain frequency | boost | | 72 MHz | 66 MHz | 61 MHz | 80 MHz |
| gap_ns | clkgen | ≥ 0.2 ns | 1.29 | 1.48 | 2.05 | 0.94 |
| lead_ns | clkgen | ≥ 0.2 ns | 1.46 | 1.61 | 2.19 | 1.15 |
| release_ns | clkgen |  | 2.49 | 2.82 | 3.68 | 1.99 |
| ron_max_ohm | tgate_ron | ≤ 500 ohm | 197 | 113 | 238 | 80 |
| tau_sample_ns | tgate_ron | ≤ 1 ns | 0.39 | 0.23 | 0.48 | 0.16 |

The saturation margins are printed by the margins bench, which this run leaves out, and the row on them (margin_min) is open at the specification's corners (signoff/pending).

## First pass

The first pass, at revision 34bfb09 with the x switch's middle node tied to vcmi, missed the settle row at ss_cold_hv with 0.456 mV (settle_ns 41.2 ns), and read 30.8 ns of settle_ns at ss_hot_bcs. About 2 ns into each hold, the vcmi line was pulled 8 mV low and recovered with a time constant of about 8 ns, and the output followed it about 3.5 times over. A copy of the run deck outside the project with 100 pF from vcmi to ground lost the tail, and a stage run with the tie moved to vcm read 0.021 mV and 21.4 ns. The charge of the middle node, dumped on the OTA's input reference at every hold start, was the cause. The tie now goes to vcm, and ss_cold_hv is a corner of signoff/trisca.toml. In the same first pass the loop bench failed at all four crossings while its deck was being repaired, and passed on a rerun.

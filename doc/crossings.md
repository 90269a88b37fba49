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

for the benches ota_dc, boost, tgate_ron, clkgen, stage and loop at each crossing, on the extracted core, two at a time and with loop last. The printed lines are collected in build/crossings/summary.txt. The target fails when any run exits non-zero, which a missed row also causes. Rows that the specification sets at tt alone (function_tt, supply) are printed at every named corner and are left out here.

## Results

Every figure is from the extracted OTA core (the drawn core of layout/ota_core.tcl, extracted by signoff; the capacitors, switches and clock generator are schematics with estimated wire loads), made by `make crossings` on 2026-12-25 from the sources of revision acc79cf, with each sampling switch of two gates, in about 10 minutes on two cores. No figure misses its limit. The model bench is not run at the crossings. The earlier passes are in the history of this file (revisions 64bbcf1, on the schematic, and c16ab82, with one gate a sampling switch).

| Figure | Bench | Limit | ss_cold_hv | ff_hot_lv | ss_hot_bcs | ff_cold_wcs |
|---|---|---|---|---|---|---|
| settle_err_mv | stage | ≤ 0.4 mV | 0.026 | 0.068 | 0.089 | 0.021 |
| settle_ns (stretch) | stage | ≤ 30 ns | 20.7 | 21.9 | 23.6 | 18.2 |
| gain_err_pct | stage | ≤ 0.5 % | 0.027 | 0.022 | 0.004 | 0.002 |
| drift_mv_us | stage | | 0.010 | −0.053 | 0.082 | −0.012 |
| pm_deg | loop | ≥ 60 deg | 74.8 | 70.2 | 72.0 | 74.4 |
| pm_sample_deg | loop | ≥ 60 deg | 69.5 | 65.5 | 65.8 | 71.3 |
| gain_min_db | ota_dc | ≥ 60 dB | 94.5 | 82.9 | 84.3 | 94.6 |
| boost_pm_deg | boost | ≥ 60 deg | 61.7 | 64.1 | 66.4 | 65.4 |
| boost_gain_db | boost | ≥ 34 dB | 44.7 | 36.3 | 38.9 | 42.9 |
| boostp unity-gain frequency | boost | | 73 MHz | 68 MHz | 63 MHz | 81 MHz |
| gap_ns | clkgen | ≥ 0.2 ns | 1.08 | 1.30 | 1.72 | 0.82 |
| lead_ns | clkgen | ≥ 0.2 ns | 0.62 | 0.71 | 0.93 | 0.51 |
| ron_max_ohm | tgate_ron | ≤ 500 ohm | 197 | 113 | 238 | 80 |
| tau_sample_ns | tgate_ron | ≤ 1 ns | 0.39 | 0.23 | 0.48 | 0.16 |

The saturation margins are now printed by the margins bench, which this run leaves out. In the schematic pass at revision 64bbcf1, M8 sat just out of saturation at ff_hot_lv (−8.1 mV at the low end of the range, −7.7 mV at the high end) and M4 kept 3.1 mV at the high end, because the gate of M7 is low at fast process and 85 C; the gain there is 82.9 dB in this run.

## First pass

The first pass, at revision 34bfb09 with the x switch's middle node tied to vcmi, missed the settle row at ss_cold_hv with 0.456 mV (settle_ns 41.2 ns), and read 30.8 ns of settle_ns at ss_hot_bcs. About 2 ns into each hold, the vcmi line was pulled 8 mV low and recovered with a time constant of about 8 ns, and the output followed it about 3.5 times over. A copy of the run deck outside the project with 100 pF from vcmi to ground lost the tail, and a stage run with the tie moved to vcm read 0.021 mV and 21.4 ns. The charge of the middle node, dumped on the OTA's input reference at every hold start, was the cause. The tie now goes to vcm, and ss_cold_hv is a corner of signoff/trisca.toml. In the same first pass the loop bench failed at all four crossings while its deck was being repaired, and passed on a rerun.

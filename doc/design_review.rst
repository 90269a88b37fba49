Design review
=============

The architecture was reviewed before any design work against the specification alone. Each finding below came with a failing case, the architecture was changed as shown, and no limit was eased. Case 8 comes from a second reading of the architecture against the specification, cases 9 to 13 from the review of the gain-boosted revision with the first cut's measured figures, case 14 from a stage simulation of the first cut, cases 15 to 19 from a review of the signed-off stage (its netlists, benches, model and layout, with single benches at single corners), cases 20 and 21 from a review of the drawn core against the kit's rules and its extracted netlist, and case 22 from a stage run at ss_hot with the input held through the hold. The fix column states the design as it is built. The last column names only a test or run that covers the case in full, and says plainly what is not covered.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 1
     - Output stacks at an inversion coefficient of 2 to 3 with the cascode bias device at one fifth of its partner. In moderate inversion a device needs about 2UT√(IC + 1/4) + 3UT to saturate, not Vov, so at ss_hot M8 and M10 sit about 45 mV inside triode. Gain falls to about 52 dB at mid-range and 40 dB at the range ends, which also breaks the gain of two and the SFDR.
     - fatal
     - The cascode bias devices are sized from the kit's characterised VGS against current (``make characterise``). XMBNC and XMBPC run at 13 and 10 times the current density of M6 and M4, far below a quarter of their partners' W/L per unit current, and split the stacks' margin at ss_hot (doc/failures.md, Cascode margins after boosting). The 30 mV on M8 and M10 is not reached: in CI's run of revision cf4c529, with every leaf drawn, the margins bench reads 13.7 mV on M8 and 12.1 mV on M10 at ss_hot, −5.8 mV on M8 at ff_hot, and −14.8 mV on boostn's XCASC2 there. Three resizes reached 19.05 mV, but the one that did missed the settle row (doc/failures.md, Saturation margins at the range ends).
     - Row margin_min (20 mV, a row of the project's own) on the margins bench at every corner, which prints every device of the signal path at both range ends; it is unmet and listed in signoff/pending. Row dc_gain at every corner.
   * - 2
     - The settling error took its final value just before p2 falls, 5 to 7 ns after the 40 ns point. With τ = 5.9 ns a true error of 0.51 mV reads 0.29 mV and passes, and a slow tail is hidden.
     - serious
     - The stage bench ends with a 1 us hold at each input level, and the end of that hold is the final value for settle_err_mv and settle_ns. Because leakage makes the long hold drift, settle_err_mv also takes the distance from a line fitted to the last 400 ns of that hold, at the same 40 ns, and keeps the larger, so a drift back towards the side from which the output settles cannot hide error.
     - Rows settle and settle_30ns. ``tests/test_measure.py::test_settle_error_uses_the_long_hold_final_value`` feeds a known exponential whose short hold ends unsettled and expects the true error at 40 ns; ``test_drift_that_hides_the_tail_does_not_hide_the_error`` and ``test_drift_that_adds_to_the_tail_is_counted`` feed the same with a drift of 0.3 mV/us in each direction.
   * - 3
     - 100 ps of complement skew against a 0.2 ns lead of p1e over p1 lets p1eb and p1b cross together. At ss_cold the x switch conducts only through its PMOS, so the sampling gates can open first and their signal-dependent channel charge is sampled (up to 0.35% of the step, with an even-order term).
     - serious
     - The order is judged at the ends of the edges (10 and 90% of vdd) with the stage's gates as load, and p1 and p1b are derived from delayed p1e and p1eb.
     - Row clk_lead at every corner (clkgen bench).
   * - 4
     - Nothing measured the clock generator, so a non-overlap feedback taken before the delay chain shrinks the gap to one gate delay and still passes every row.
     - serious
     - A clkgen bench loaded by the stage's five transmission gates, with rows clk_gap and clk_lead as the logic's bench and slack. The planted logic fault targets clk_gap.
     - Rows clk_gap and clk_lead at every corner, and ``tests/test_clocks.py``. The planted logic fault (the non-overlap feedback taken before the delay chain, a patch in tests/faults) must fail clk_gap, which signoff's faults check runs in CI.
   * - 5
     - valid_us compared each hold sample with a late value of the same run, so a stage whose bias never starts, or whose output sticks at a rail, passed.
     - serious
     - The startup input alternates between the stage bench's two levels. No value is printed unless the late hold outputs differ by twice the input step within 0.5%, or when no hold phase is found.
     - Row startup at every corner. ``tests/test_measure.py::test_stuck_output_fails``, ``test_wrong_gain_fails`` and ``test_no_hold_phase_fails``.
   * - 6
     - A 1 MHz tone at 10 MS/s is 102.4 cycles in 1024 samples. Without a window it leaks 19 dB below the carrier, so sfdr fails even for an ideal stage.
     - serious
     - The model records 103 cycles in 1024 samples (1.00586 MHz).
     - Row sfdr at every corner (model bench). ``tests/test_model.py::test_ideal_sine_has_no_spur``, ``test_third_harmonic_sets_the_sfdr`` and ``test_larger_harmonic_wins_in_either_order``.
   * - 7
     - The noise budget left out the current sources (noise factor about 5) and the OTA noise frozen by the auto-zero sample, so the total is about 300 uVrms rather than 150.
     - minor
     - The budget is about 300 uVrms, and the 200 uVrms stretch row is not expected to be met.
     - Stretch row noise at every corner, printed by the model bench as an estimate from .noise of the OTA plus kT/C, with the kT/C, hold and auto-zero shares apart. ``tests/test_model.py::test_ktc_noise_of_two_picofarads`` and ``test_white_noise_through_the_hold_loop``.
   * - 8
     - The architecture relied on signoff's DRC alone for the two kit rules that the specification asks to be measured by a script of the project's own as well (N+ within 20 um of a substrate tie, LU.b, and the space beside wide metal).
     - serious
     - Not built. The kit's main KLayout deck, which signoff's DRC runs whole on every drawn cell, checks the wide-line rules M1.e, M1.f, Mn.e, Mn.f and TM2.bR as they are stated. Its LU.b flags an N+ area only when no part of it lies within 20 um of a tie, so it does not check the rule as stated, and the script that measures every part is still to be written. The core is drawn with a substrate tie ring around it.
     - signoff's DRC of the drawn ota_core (signoff/trisca_core.toml) in CI covers the wide-line rules. LU.b as stated is not covered, and the script stands in signoff/pending as layout-rule-script.
   * - 9
     - The budget gave a 200 uA tail and 240 uA folding sources. At a fixed inversion coefficient ro falls as 1/I, the unboosted worst point falls to about 38 dB at ss_hot, and a 26 dB booster passes on only about 25 dB through a squeezed cascode.
     - serious
     - The budget holds the built currents (a 106 uA tail, 112 uA folding sources, 60 uA a branch), and each booster must give 34 dB or more at both range ends at every corner.
     - Rows dc_gain and boost_gain (34 dB, a row of the project's own) at every corner, on the extracted core, and row boost_input_margin (50 mV) on the margins bench.
   * - 10
     - A 40 uA booster cannot drive the first cut's cascode gates (about 0.9 and 1.3 pF) above 170 MHz at ff_cold, nor move M4's gate 100 mV within the slewing budget.
     - serious
     - M4 and M6 were shortened (80/0.25 and 55/0.5 um), which cuts their gate load about fivefold. Each booster is compensated at its output, and its own loop crosses at 37 to 95 MHz over the corners (boost bench, CI's run of revision 734c52d). boostp's cascodes carry 17 uA, so that its folding nodes' pole stays above its loop's crossover with the drawn core's wiring.
     - Rows settle at every corner, boost_pm at every corner, and supply at tt. settle_30ns is a stretch row and is missed at ss_hot.
   * - 11
     - The planted circuit fault (the NMOS cascode bias device at its partner's size) is absorbed by boostn, so dc_gain passes and the model's SFDR does not move enough.
     - serious
     - The fault is measured first. If dc_gain still passes, the slip is boostn's inputs swapped. Measured, the slip is not absorbed: vbnc falls to 0.26 V and casc5 to 3 mV at tt (schematic with the fault), so M7 and M8 work deep in triode, and boostn cannot lift casc5.
     - The fault tests/faults/bias_cascode_device_at_partner_size.patch (schematic and layout alike) fails dc_gain in CI. On it the model bench of revision acc79cf read 54.0 dB of gain and an sfdr of 41.3 dB at tt, against 96.9 dB without it (extracted core).
   * - 12
     - Leakage into the summing node made the 1 us reference hold drift 0.27 mV/us at ff_hot, so settle_ns carried 3 to 4.6 ns of it and the model's agreement would fail there.
     - serious
     - The source was found in the open x-to-out gate: its PMOS's well junction and gate tunnelling on x (0.25 nA at ff_hot), not its channel. x is now switched by a T-switch whose inner gate has its well on the middle node, tied to vcm in the hold (a first tie to vcmi kicked the OTA's input reference and missed the settle row at ss, −40 C and 1.26 V). The drift at ff_hot fell from 0.27 to 0.10 mV/us. What remains is printed as drift_mv_us by the stage bench at every corner, for the model.
     - Rows settle and settle_30ns at every corner, and model_agreement, whose model takes the leakage from a block simulation of x held at vcmi in the hold phase.
   * - 13
     - The booster window of 2 f_c to half the folding pole is a single point, and the sampling loop crosses about 9% higher than the hold loop at ff_cold.
     - minor
     - The booster's lower bound is 1.5 times the higher of the two loop crossovers. The boost bench prints each booster's unity-gain frequency, loaded by its cascode's gate, and the loop bench the crossovers. boostp sits on the bound at three corners and 2 MHz under it at ff_hot.
     - The bound is printed and no row judges it. Rows pm, pm_sample, boost_pm and settle cover what it protects at every corner. The folding-node pole is not measured on its own.
   * - 14
     - A stage transient of the first cut with a 0.5 Vpp tone near 1 MHz gives HD2 of about −64 dBc at ss_cold, from the sampling switches' on-resistance against input level, which the planned model omitted.
     - serious
     - The model includes the sampling switches' tracking with their on-resistance against input level at the corner. With one transmission gate a switch, the model gave an sfdr of 65.4 dB at ss_cold, within 6 dB of the row, so each sampling switch is now two gates in parallel (71.4 dB).
     - Row sfdr at every corner, with the switch's on-resistance sweep among the model bench's block simulations. ``tests/test_model.py::test_tracking_of_a_sine_through_a_fixed_resistance``.
   * - 15
     - The stage's output sat 9.1 mV below 2 in − vcm at tt and 11.7 mV below at ss_cold_hv, from the charge that the x switch leaves on x when p1e falls, which the auto-zero does not remove. The offset row judges the OTA alone, and the settle and gain figures take differences, so nothing measured it.
     - serious
     - Only the gate on x opens with p1e. The gate on out stays closed until p1, so the OTA holds the T-switch's middle node while x is released, and a dummy on x (tgate_dummy, NMOS 0.75 um and PMOS 18 um, switched in antiphase) takes back the gate's charge. The wells of the gate on x and of the dummy sit on vcm, so that nothing steps under their junctions on x at the hold start, which spread the drawn stage's offset over the corners while they sat on the middle node. Attempts in doc/failures.md (The stage's own offset, and The stage offset with every leaf drawn).
     - Row stage_offset (±2 mV at the input, a row of the project's own) on the stage bench at every corner, with the ADC's switched load, and row stage_offset_sigma (30 fixed-seed mismatch samples of the stage_offset bench at tt). ``tests/test_measure.py::test_stage_offset_is_input_referred_with_its_sign``.
   * - 16
     - The benches were kinder than the ADC. A switched ADC capacitor moved the offset to −13.8 mV at tt, one that closes before p1e falls corrupts the sample (61% gain error), vcm from 1 kohm and 10 pF gives 1.07 mV of settling error at tt, and no hold reached the ends of the output range, where the step from vcmi is largest.
     - serious
     - The stage bench loads out with the ADC's 1 pF through a transmission gate that closes 5 ns after clk falls, opens at clk's rise and holds its last sample, and its holds reach both ends of the 0.5 Vpp range. The hold samples are read at the ADC's sample instant, clk's rise, and settle 40 ns after p2 rises. The datasheet states the ADC's timing (its track switch may close no earlier than the x switch is released, which the clkgen bench prints as release_ns) and the largest vcm source, found by ``make vcm-sweep``.
     - Rows settle, settle_30ns (stretch), function, function_tt, supply and stage_offset on that bench at every corner. ``tests/test_measure.py::test_hold_ends_where_the_adc_samples`` and ``tests/test_clocks.py::test_release_is_the_latest_after_the_first_period``. The vcm sweep is a record outside CI (doc/vcm_sweep.md).
   * - 17
     - At the range ends M8 was 5.8 mV and M7 11.3 mV inside triode at ff_hot, boostn's output cascode 14.8 mV, and boostp's mirror cascode 95 mV, and no row judged any margin.
     - serious
     - The margins bench prints every device of the signal path at both range ends, and lists with its reason each device that works in triode by design (M5, boostp's XMCASC1 and the vcmi replica's tail). Three resizes of the output stacks, the vbp line, casc5's bias and the boosters' cascodes reached 19.05 mV at worst, but the last shortened M7 and M8 to 0.15 um and missed the settle row at ss_hot with the ADC's switched load, so it was not kept (doc/failures.md, Saturation margins at the range ends).
     - Row margin_min at every corner on the margins bench, unmet at −14.8 mV (boostn's XCASC2, ff_hot) against 20 mV and listed in signoff/pending. ``tests/test_margins.py``.
   * - 18
     - The model's block simulation loaded the OTA with a typed 1.6 pF while the hold network presents 1.71 to 2.00 pF, model_agreement compared the model's worst direction with the transistors' worst, which are opposite steps at ff_hot and ff_cold, and a transistor sine read 84.0 dB of SFDR at tt against the model's 96.9 dB.
     - serious
     - Every load and capacitance of the model is a figure of a block simulation of the stage's own network at the corner, the x switch's charge and the clock generator's delays among them, and the agreement is taken for each direction. ``make sine-check`` runs a short transistor sine at tt and ss_cold beside the model at the same tone (doc/sine_check.md). The transistor sine's second harmonic at tt came from the x switch's charge against input level, which the model now carries.
     - Rows model_agreement and sfdr at every corner. ``tests/test_model_bench.py``. The sine check is a record outside CI.
   * - 19
     - Fourteen single-line mutants of the model and its bench passed all the tests (noise shares with the wrong power of β, kT/C with Cs and Cf exchanged, the mismatch spread doubled, the source resistance counted once, the tone's amplitude doubled, the drift's sign flipped, the best direction taken, the first entry into the band taken for the last exit, and others).
     - serious
     - Tests with Cs unequal to Cf, with an overshooting settling signal and with known answers for model_figures, corner_stage and the bench's main. Each of 26 single-line mutants, these fourteen among them, was applied to a copy of the model or its bench, and each fails at least one test (revision 7972633).
     - ``tests/test_model.py`` and ``tests/test_model_bench.py``. The mutants themselves are not kept in the project.
   * - 20
     - The kit's LU.b, in the deck that signoff's DRC runs, flags an N+ area only when no part of it touches the ties grown by 20 um, while the rule requires every part of it within 20 um. The core's true worst was 18.0 um, and a plausible resize of M5/M6 to 22.0 um passes the kit's deck.
     - serious
     - layout/latchup.py measures the distance from every point of every N+ area outside an NWell to the nearest substrate tie on each drawn GDS, prints the worst and fails above 20 um or on a missing or unreadable GDS. The kit's LU.b stays open in signoff/pending under a reason that starts with 'tool:'. A ptap strip now lies under each NWell of the core, and its worst distance is 11.9 um.
     - ``make latchup`` on every drawn cell in CI. ``tests/test_latchup.py`` with known distances, a strip that touches the grown tie at one end and reaches 22 um at the other, and the planted patch tests/faults/layout_tie_strip_missing.patch (the clock generator's ptap strip left out), which must fail.
   * - 21
     - The input pair's dummies were separate diffusions, so four of M1's six fingers sat at a diffusion end against two of M2's, and the gate pitch differed at the row ends. inn carried 22.8 fF of wiring against inp's 15.3 fF. Every supply junction was one via, at up to 60% of the kit's current limit.
     - minor
     - Each row of the pair is one diffusion with a dummy finger at each end, so every active finger has a neighbour on both sides at one pitch, and a ptap ring closes round the pair. inp and inn each have three gate tracks with the same kinds of neighbour, and their trunks stand between two vss shields. Every supply junction has two cuts or more, and the supply trunks are 1.6 um wide.
     - DRC and LVS of the redrawn core (signoff/trisca_core.toml). The extracted wiring of inp and inn, 15.51 and 15.53 fF (``signoff extract signoff/trisca_core.toml ota_core`` at revision 5c13648), is printed in layout/README.md. No test compares the two nets.
   * - 22
     - The stage bench's input changes before p2 rises and shortens settle_ns. With the input held, ss_hot takes 34.7 ns.
     - minor
     - None. settle_30ns is stated as unmet at ss_hot.
     - A copy of the stage bench with the input held, at ss_hot (revision 2ca7427).

# Drawn leaves

Every leaf of the stage is drawn by a Magic script of its own in this folder, which places the kit's devices and wires them by hand-placed routes. `make layout` runs each script in batch mode and writes build/layout/CELL.gds (with build/layout/CELL.log). Nothing else is written, and no GDS, extraction or waveform is committed. Each leaf is signed off alone by a configuration of kind analog (DRC, LVS, its extracted netlist and one row), and signoff/trisca.toml gives every leaf its layout key, so every bench of the stage simulates every leaf extracted. The levels above (trisca, trisca_switches, trisca_sample) are not drawn, and spice/trisca.spice carries estimated loads for the routes between the blocks.

| Leaf | Script | Configuration, row | Size (um) | Worst distance to a tie (um) |
|---|---|---|---|---|
| ota_core (OTA, boosters, bias generator) | ota_core.tcl | trisca_core, dc_gain | 170.1 by 172.5 | 11.90 |
| caps (Cs, Cf) | caps.tcl | trisca_caps, cap_ratio and x_parasitic | 101.4 by 73.2 | no N+ area |
| tgate | tgate.tcl | trisca_tgate, switch_ron | 15.06 by 11.26 | 5.01 |
| tgate_x | tgate_x.tcl | trisca_tgate | 12.87 by 11.26 | 3.13 |
| tgate_dummy | tgate_dummy.tcl | trisca_tgate | 10.83 by 9.76 | 3.06 |
| clkgen | clkgen.tcl | trisca_clkgen, clk_gap and clk_lead | 49.9 by 31.0 | 7.60 |

The last column is the worst distance from any point of an N+ area outside an NWell to the nearest substrate tie, printed by layout/latchup.py (`make latchup`) at revision f7770b6 (Rules that need care, at the end).

The summing node x runs through three leaves. Its extracted wiring is 25.4 fF in caps (13.9 fF of it to vss), 9.6 fF in tgate_x and 2.0 fF in tgate_dummy (revision ff3dc52), and 15.5 fF as inn in ota_core, against 15.5 fF on inp (revision 5c13648). spice/trisca.spice adds 20 fF for the routes between them.

## OTA core

layout/ota_core.tcl draws ota_core: the folded-cascode OTA, its two boosters (boostn, boostp) and its bias generator, as one flat cell of the kit's own devices.

![ota_core as drawn](../doc/plots/ota_core_layout.png)

The pictures on this page are made by `make layout-plot` (scripts/plot_layout.py, the kit's KLayout layer colours) from the GDS that `make layout` builds.

### How it is drawn

Every transistor is drawn by the kit's generator (`magic::gencell`) as one diffusion of fingers, and the script wires each finger by hand: a Metal2 drop from each source/drain strip to a Metal3 track under the row, a Metal2 riser from each gate to a Metal3 track over it. The tracks run into one channel of vertical Metal4 trunks, one trunk a net, where a via joins each track to its trunk. Signal trunks are 0.4 um wide on a 0.8 um pitch. No router, generator library or schematic writer is used.

The rows stand in two columns on either side of the channel, so that each track is short:

| Column | Row | Devices, left to right |
|---|---|---|
| left | P1 | dummy, M9/M10 interleaved A BB AA .. AA B (23 fingers each, 22/1 um), dummy |
| left | P3 | dummy, M3/M4 in two-finger units ABBA ABBA, dummy, boostp's cascodes, XMBPC, dummy |
| left | N1 | dummy, M5/M6 in one-finger units ABBA ABBA AB, dummy, boostp's input pair ABBA, boostp's tail, dummy |
| left | NB | dummy, boostp's cascode mirror, dummy |
| left | N2 | dummy, M7/M8 interleaved A BB AA .. AA B (9 fingers each), dummy |
| left | N3 to N5 | the input pair M1/M2 in common centroid: ABBA over BAAB over ABBA, a dummy finger at each end of each diffusion, inside a ptap ring |
| right | P2 | dummy, boostp's folding sources interleaved ABBA.., the vbp mirrors of the bias generator and boostn's tail, dummy |
| right | P4 | dummy, boostn's input pair ABBA, dummy, boostn's load, dummy |
| right | NBN | dummy, boostn's sinks interleaved, boostn's cascodes, dummy |
| right | N6, N7 | M0, the bias generator's NMOS branches and reference, between dummies |

All the mirrors of vbp use 22 um fingers at l = 1 um, so that their current density matches whatever the width (doc/failures.md, PMOS current density against finger width). boostp's input pair stands beside the fold1 and fold2 trunks that it senses, and boostn's beside the casc5 and casc6 trunks. Outside the input pair, dummies are separate kit devices with every terminal on the rail, and LVS drops them.

The input pair has a drawing of its own. Each of its three diffusions holds six fingers of 4/0.25 um, so that every active finger of M1 and M2 has a finger on both sides at the same 0.63 um pitch. The dummy at each end shares the end strip, which is a drain (fold1 in N3 and N5, fold2 in N4), and its gate is joined to that strip. signoff's LVS drops a device only when its drain, gate and source are one net, so a dummy that shares a drain strip cannot have its gate on vss. The source/drain tracks (fold2, tail, fold1) run over the diffusions on the strips' own Metal2, which lets N3 and N4 abut 0.7 um apart. N4 is drawn with its gate contacts below, so that N4 and N5 share one channel of gate tracks. The gate tracks are vss, inp, inn, inp, vss over N3 and vss, inn, inp, inn, vss between N4 and N5, so that each input has three tracks, two of them beside vss and one between tracks of the other input. A ptap ring closes round the three rows.

inp and inn stand first in the channel, on either side of tail, between two vss shield trunks, and their trunks cover the same span. Only the pair's own tracks cross them. gate4 stands between vbnc and vbpc, and vbp between boostp's folding nodes and fold1, so that neither gate4 nor fold1 couples into boostp's folding nodes. The supply trunks stand last and are 1.6 um wide, 0.8 um from their neighbours.

Every junction on vdd or vss has at least two cuts, as listed below.

| Junction | Cuts |
|---|---|
| drop or riser onto a supply track (via2) | 2 |
| supply track onto its trunk (via3, or via4 for a right-hand vss track, which crosses in Metal5) | 3 |
| right-hand vss track climbing to Metal5 (via3, via4) | 2 each |
| tie strip or the pair's ring onto a supply trunk (via1, via2, via3) | 6 each |
| the pair's ring and vss tracks onto the shields | 2 each |
| boostp's capacitor onto vdd (TopVia1, via4) | 2, 6 |
| boostn's capacitor onto vss (via4) | 6 |

The compensation capacitors (boostp's 0.6 pF to vdd, 20 um square; boostn's 0.3 pF to vss, 14 um square) sit above the left column over no device, and reach their trunks in Metal5 and TopMetal1.

Each PMOS column sits in one NWell with an ntap strip over its first row and under each row. Each NMOS row has a ptap strip under it, and one more ptap strip lies just under each NWell, over the first NMOS row. Every strip reaches its supply trunk in Metal1. The pair's ring joins the vss trunk and both shields at its lower edge, and a ptap ring surrounds the core.

### Checks and figures

signoff/trisca_core.toml (kind analog) signs off ota_core alone: the kit's DRC decks, LVS (Magic extraction, netgen) and the dc_gain row on the extracted netlist. signoff/trisca.toml gives ota_core its layout key, so every bench of the stage simulates the extracted core. A planted fault (tests/faults/layout_pair_strap_missing.patch) leaves out the fold1 track over the middle input row, and lvs must fail with it.

Wiring capacitance of some nodes, the sum of the extracted netlist's capacitors on each net (extracted layout, `signoff extract signoff/trisca_core.toml ota_core` at revision 5c13648):

| Net | Wiring (fF) | Net | Wiring (fF) |
|---|---|---|---|
| fold1 | 178 | gate4 (boostp's output) | 65 |
| fold2 | 167 | gate6 (boostn's output) | 53 |
| mirror | 129 | boostp's folding nodes | 70, 73 |
| casc5, casc6 | 79, 76 | boostn's folding nodes | 39, 33 |
| out | 70 | inp, inn | 15.5, 15.5 |

gate4 couples 11.3 fF into boostp's second folding node (17.4 fF at revision 4c71d5e).

The cell is 170.1 um by 172.5 um (29335 um², signoff's figure ota_core.area_um2 from `signoff run signoff/trisca_core.toml` at revision 5c13648). Each figure of the stage with the extracted core is in the datasheet, with the run that made it.

## Clock generator

![clkgen as drawn](../doc/plots/clkgen_layout.png)

layout/clkgen.tcl draws clkgen, the 68 devices of xschem/clkgen.sch, as one row of 34 columns, each a PMOS over the NMOS of the same length that shares its gate net. The columns follow the schematic from left to right, so the delay chains and the output drivers lie in the one row and each driver stands beside the gates that feed it:

| Columns | Devices |
|---|---|
| input buffer, sampling gate | M2/M1, M4/M3, the stack M8 to M10 over M5 to M7 |
| sampling delay chain, early drivers | M12/M11 to M22/M21, then p1e (M24/M23) and p1eb (M20/M19) |
| early and early_bar chains, p1 and p1b logic | M26/M25 to M32/M31, the NOR M35, M36 over M33, M34, the NAND M42, M41 over M40, M39 |
| p1 and p1b drivers, p1b sense | M38/M37, M44/M43, M46/M45 |
| hold gate, hold delay chain | M50 to M52 over M47 to M49, M54/M53 to M64/M63 |
| p2 and p2b drivers, p2b sense | M66/M65, M62/M61, M68/M67 |

Every device is a single finger of the kit's generator, the drivers included (6 um and 3 um). At l = 0.13 um the generator puts the gate contacts of neighbouring fingers 0.08 um apart in Metal1 (M1.b), and its own gate via lies too close to the strips' Metal2 (M2.b), so the gate vias are drawn by the script instead, 0.6 um beyond each diffusion on a Metal1 riser. The gates face outward (PMOS contacts on top, NMOS contacts underneath), and the middle of the cell holds the ntap strip under the PMOS row and the ptap strip over the NMOS row, which every rail strip reaches in Metal1. The NWell covers the PMOS row and the ntap strip.

Each net has a Metal3 track on each side of a row where it has pins, packed with the shortest nearest the row, and one Metal4 trunk near the middle of its pins. The ports are labelled on the lower ends of their trunks, vdd and vss on the via stacks at the right ends of the tie strips. Two kinds of net are wired in place in Metal2 without a trunk. A node between two stacked devices in neighbouring columns is bridged just off the diffusions. The output of each long-channel stage of the two delay chains (sample_delay1, sample_delay3, hold_delay1 and hold_delay3) runs from its drains to the next column's gate vias, with a strap across the middle. These stages drive only a few femtofarads, so their wiring sets much of release_ns. The drawing of revision 03a5b7b ran these outputs on tracks and trunks (about 4.2 fF each) and gave a release_ns of 4.30 ns at ss_hot, and its extracted netlist with only the wiring of sample_delay1 and sample_delay3 removed gave 2.81 ns. In place they carry about 2.5 fF.

The cell is 49.9 um by 31.0 um (clkgen.area_um2 1546 um², 200.7 fF of wiring, revision 9f032a3). The worst distance from an N+ area to a substrate tie is 7.6 um (layout/latchup.py in CI's run of revision cf4c529).

Wiring capacitance of the outputs, the sum of the extracted netlist's capacitors on each net (`signoff extract signoff/trisca_clkgen.toml clkgen` at revision 9f032a3):

| Net | Wiring (fF) | Net | Wiring (fF) |
|---|---|---|---|
| p1 | 14.2 | p2 | 29.8 |
| p1b | 10.0 | p2b | 7.6 |
| p1e | 13.6 | clk | 3.7 |
| p1eb | 10.5 | | |

p2 is the largest because it runs back to the sampling gate at the other end of the row. The schematic no longer carries the 10 fF estimates on the outputs.

signoff/trisca_clkgen.toml (kind analog) signs off clkgen alone: DRC, LVS, pex and the rows clk_gap and clk_lead on the clkgen bench, which loads the generator with the stage's switches as drawn (their configuration, trisca_tgate, signs them off). The figures below were made at revision 9f032a3, when the switches were still schematics; CI's run of revision cf4c529, with them drawn, reads clk_gap 1.40 ns at tt and 0.94 ns at ff_cold, and clk_lead 1.59 and 1.15 ns. signoff/trisca.toml gives clkgen its layout key, so every bench of the stage simulates the extracted generator. The planted fault tests/faults/clkgen_feedback_before_chain.patch takes the hold gate's feedback from sample_gate in both the schematic and the script, so LVS still passes and clk_gap must fail.

Figures of the clkgen bench, extracted layout against schematic (`signoff run signoff/trisca_clkgen.toml` and `signoff sim signoff/trisca_clkgen.toml clkgen --schematic --samples 0` at revision 9f032a3):

| Corner | gap_ns extracted | gap_ns schematic | lead_ns extracted | lead_ns schematic | release_ns extracted | release_ns schematic |
|---|---|---|---|---|---|---|
| tt | 1.41 | 1.19 | 1.60 | 0.72 | 2.70 | 2.24 |
| ss_hot | 2.07 | 1.71 | 2.20 | 0.96 | 3.67 | 3.01 |
| ss_cold | 1.55 | 1.27 | 1.83 | 0.79 | 3.04 | 2.48 |
| ff_cold | 0.95 | 0.82 | 1.16 | 0.53 | 1.98 | 1.67 |
| ff_hot | 1.33 | 1.15 | 1.40 | 0.64 | 2.46 | 2.09 |

The lead grows most, because early_n and early_bar_n, the outputs of the early chains' long-channel stages, also feed the p1 and p1b logic several columns away and keep their tracks (about 14 and 12 fF).

## Capacitor array

![caps as drawn](../doc/plots/caps_layout.png)

layout/caps.tcl draws caps: Cs (x to a) and Cf (x to b), 1 pF each, as eight 0.25 pF cap_cmim units of 12.86 um square from the kit's generator. The units stand in two rows, s f f s over f s s f, so that Cs and Cf share one centroid, and a ring of sixteen dummy units of the same size surrounds them. Units in a row are 2 um apart. The two active rows are 4 um apart and 3 um from the dummy rows.

| Net | Layers | Route |
|---|---|---|
| x | TopMetal1 | a 2 um strap from each top plate into the gap between the active rows, and one 2 um spine along that gap, which leaves on the left between two dummies |
| a, b | Metal5, Metal4, Metal3 | a Metal5 tab on the outer side of each bottom plate, a via4 0.96 um from the MIM, a Metal4 stub to a Metal3 bus above the upper row or below the lower one (a inner, b outer), and two Metal4 lines in the gap before the last column, which leave at the bottom |
| vss | Metal1 on a ptap ring | 2 um outside the array, under every dummy's tie |

Both active rows meet the spine alike, mirrored about it, so every Cs unit has a Cf unit with the same x metal beside it. The bottom-plate routes all lie on the outer sides of the rows, so that no a or b metal lies under or beside the x spine or its straps. MIM.i keeps a via4 0.81 um from the MIM, which is why each bottom plate needs its tab.

Both plates of every dummy are tied to vss. A TopMetal1 strap and a TopVia1 take the top plate onto a Metal5 tab of its bottom plate, and a via stack takes the tab down to the ring. Each dummy then extracts as a cap_cmim with both terminals on vss, which LVS drops and which carries no charge in simulation. A floating top plate would extract as a device that the schematic lacks.

signoff/trisca_caps.toml (kind analog) signs off caps alone with the bench benches/caps.sp. The bench holds every plate at vdd/2, drives x with an AC source at 1 MHz and holds a and b with sources whose currents give Cs and Cf. The rest of the current of x is its parasitic, which comes mostly from the spine's TopMetal1 edges over the substrate (about 6 fF) and from the sidewall between the outer units' top plates and the dummies' (about 7 fF).

| Corner | Cs (pF) | Cf (pF) | cap_ratio, abs(Cf/Cs - 1) (%) | x_parasitic (fF) |
|---|---|---|---|---|
| tt | 1.0063 | 1.0062 | 0.0074 | 13.9 |
| ss_hot | 1.1057 | 1.1057 | 0.0068 | 13.9 |
| ss_cold | 1.1053 | 1.1052 | 0.0068 | 13.9 |
| ff_cold | 0.9068 | 0.9068 | 0.0082 | 13.9 |
| ff_hot | 0.9072 | 0.9072 | 0.0082 | 13.9 |

The limits are 0.1% and 20 fF. The small remaining mismatch comes from the a and b buses, which are not mirrored between the rows.

| Net | Wiring (fF) | To x | To a | To b | To vss |
|---|---|---|---|---|---|
| x | 25.4 | | 5.8 | 5.7 | 13.9 |
| a | 39.3 | 5.8 | | 16.2 | 17.4 |
| b | 42.5 | 5.7 | 16.2 | | 20.6 |

The cell is 101.4 um by 73.2 um (7424 um², caps.area_um2). The figures are from the extracted array, `signoff run signoff/trisca_caps.toml` at revision ff3dc52, and the wiring from `signoff extract signoff/trisca_caps.toml caps` at the same revision. The array has no N+ diffusion, so latchup.py has nothing to measure there.

## Transmission gates

![tgate as drawn](../doc/plots/tgate_layout.png)

![tgate_x as drawn](../doc/plots/tgate_x_layout.png) ![tgate_dummy as drawn](../doc/plots/tgate_dummy_layout.png)

layout/tgate.tcl draws tgate, and layout/tgate_x.tcl and layout/tgate_dummy.tcl set their own devices and then source it (the Makefile knows that both depend on tgate.tcl).

| Cell | NMOS (gate on) | PMOS (gate onb) | Strips, left to right |
|---|---|---|---|
| tgate | 24/0.35 um, 4 fingers of 6 um | 44/0.13 um, 8 fingers of 5.5 um | a b a b .. a |
| tgate_x | 6/0.35 um, 1 finger | 44/0.13 um, 8 fingers of 5.5 um | a b a b .. a |
| tgate_dummy | 0.75/0.35 um, 1 finger | 18/0.13 um, 4 fingers of 4.5 um | a only |

Each device is one kit device from the generator, with its gate contacts on top. The NMOS stands on the left and the PMOS 2 um to its right, diffusions level. A Metal3 track for a (low) and one for b (high) cross both devices, with a via2 on every strip of their net. The generator's Metal2 covers only the lower 40% of the a strips and the upper 40% of the b strips, which halves the sidewall capacitance between neighbouring strips (a to b in tgate is 8.9 fF, against 17.6 fF with full cover). The gates rise in Metal2 to a Metal2 bar for each device that runs out to its pin. At l = 0.13 um the generator's gate contacts are only 0.08 um apart (M1.b), so a Metal1 bar joins them.

The PMOS has an ntap strip under it in an NWell of its own, and a ptap ring surrounds the whole gate and ties the NMOS. The ring also keeps every other well away from this one, because the well pin vdd of tgate_x and tgate_dummy is the signal node zero in the stage.

| Pin (Metal2) | Side |
|---|---|
| a, on, vss | left |
| b, onb, vdd | right |

The devices of tgate_dummy have source and drain both on a, but their gates are on on and onb, so LVS does not drop them as shorted dummies. It compares their sizes like any other device (a PMOS drawn with three fingers fails with W=13.5 against 18), and the extracted netlist that the benches simulate keeps all five fingers. Note that Magic gives the whole PMOS diffusion of node a to one finger's source (as = 5.99 um², ps = 49.7 um) and leaves as = 0 on the other three, for which the kit's subcircuit then computes both as and ad by its own rule. The dummy PMOS therefore simulates with 16.0 um² of junction on a (x in the stage) where 8.2 um² is drawn and the schematic has 8.2 um². The NMOS comes out at 0.51 um², as drawn. Every device of tgate and tgate_x has both areas set, and they add up as drawn. The stage is therefore also run with tgate_dummy from its schematic, whose areas are the drawn ones (`make dummy-check`, which signoff/pending names as the stand-in), and the stage offset then reads +0.89 mV at ss_cold and +1.09 mV at ff_hot (revision cf4c529), inside the ±2 mV row.

signoff/trisca_tgate.toml (kind analog) signs off the three cells, and the row switch_ron runs benches/tgate_ron.sp on the extracted tgate. The extraction is of capacitance only, so the on-resistance is that of the schematic.

| Corner | switch_ron, extracted (ohm) | Schematic (ohm) |
|---|---|---|
| tt | 134.2 | 134.2 |
| ss_hot | 237.6 | 237.6 |
| ss_cold | 400.3 | 400.3 |
| ff_cold | 79.7 | 79.7 |
| ff_hot | 93.1 | 93.1 |

| Cell | Size (um) | a (fF) | b (fF) | a to b (fF) | Worst distance to a tie, latchup.py (um) |
|---|---|---|---|---|---|
| tgate | 15.06 by 11.26 | 11.6 | 10.8 | 8.9 | 5.01 |
| tgate_x | 12.87 by 11.26 | 9.6 | 9.1 | 7.5 | 3.13 |
| tgate_dummy | 10.83 by 9.76 | 2.0 | | | 3.06 |

The wiring is the sum of the extracted capacitors on each net, which includes the coupling between a and b, from `signoff extract signoff/trisca_tgate.toml tgate tgate_x tgate_dummy` at revision ff3dc52. The on-resistance is from `signoff run signoff/trisca_tgate.toml` at the same revision, and the schematic's from `signoff sim signoff/trisca_tgate.toml tgate_ron --schematic`.

## Rules that need care

| Rule | Requirement |
|---|---|
| LU.b | every part of an N+ area outside an NWell lies within 20 um of a substrate tie |
| M1.e, M1.f, Mn.e, Mn.f, TM2.bR | 0.22 um beside Metal1 wider than 0.3 um, and 0.24 um beside Metal2 to Metal5 wider than 0.39 um, over a parallel run above 1 um; 0.6 um where width and run both pass 10 um; 5 um beside TopMetal2 wider than 5 um over a run above 50 um |

The kit's main KLayout deck, which signoff's DRC runs whole on every drawn cell, checks the wide-line rules as they are stated. Its LU.b flags an N+ area only when no part of it lies within 20 um of a tie, so it does not check that every part does. layout/latchup.py measures LU.b as it is stated on every drawn GDS (`make latchup`, in CI), and fails above 20 um or on a GDS that is missing or unreadable. The kit's LU.b therefore stands in signoff/pending under a reason that starts with 'tool:'. A planted patch, tests/faults/layout_tie_strip_missing.patch, leaves the clock generator's ptap strip out of a copy of its script, and tests/test_latchup.py expects latchup.py to fail on the GDS that the copy draws. Every leaf is drawn to both rules.

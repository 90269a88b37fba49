# Drawn core

layout/ota_core.tcl is the Magic script that draws ota_core: the folded-cascode OTA, its two boosters (boostn, boostp) and its bias generator, as one flat cell of the kit's own devices. `make layout` runs it in batch mode and writes build/layout/ota_core.gds (with build/layout/magic.log); nothing else is written, and no GDS, extraction or waveform is committed. The capacitor array and the transmission gates have scripts of their own, described below.

![ota_core as drawn](../doc/plots/ota_core_layout.png)

The pictures on this page are made by `make layout-plot` (scripts/plot_layout.py, the kit's KLayout layer colours) from the GDS that `make layout` builds.

## How it is drawn

Every transistor is drawn by the kit's generator (`magic::gencell`, gate contacts on top only) as one diffusion of fingers, and the script wires each finger by hand: a Metal2 drop from each source/drain strip to a Metal3 track under the row, a Metal2 riser from each gate to a Metal3 track over it. The tracks run into one channel of vertical Metal4 trunks, one trunk a net, 0.8 um apart, where a via joins each track to its trunk. No router, generator library or schematic writer is used.

The rows stand in two columns on either side of the channel, so that each track is short:

| Column | Row | Devices, left to right |
|---|---|---|
| left | P1 | dummy, M9/M10 interleaved A BB AA .. AA B (23 fingers each, 22/1 um), dummy |
| left | P3 | dummy, M3/M4 in two-finger units ABBA ABBA, dummy, boostp's cascodes, XMBPC, dummy |
| left | N1 | dummy, M5/M6 in one-finger units ABBA ABBA AB, dummy, boostp's input pair ABBA, boostp's tail, dummy |
| left | NB | dummy, boostp's cascode mirror, dummy |
| left | N2 | dummy, M7/M8 interleaved A BB AA .. AA B (9 fingers each), dummy |
| left | N3 to N5 | the input pair M1/M2 in common centroid: ABBA over BAAB over ABBA, each row between dummies |
| right | P2 | dummy, boostp's folding sources interleaved ABBA.., the vbp mirrors of the bias generator and boostn's tail, dummy |
| right | P4 | dummy, boostn's input pair ABBA, dummy, boostn's load, dummy |
| right | NBN | dummy, boostn's sinks interleaved, boostn's cascodes, dummy |
| right | N6, N7 | M0, the bias generator's NMOS branches and reference, between dummies |

All the mirrors of vbp use 22 um fingers at l = 1 um, so that their current density matches whatever the width (doc/failures.md, PMOS current density against finger width). boostp's input pair stands beside the fold1 and fold2 trunks that it senses, and boostn's beside the casc5 and casc6 trunks. The inputs' trunks stand between the tail and the boosters' outputs, away from out. Dummies are separate kit devices with every terminal on the rail; LVS drops them.

The compensation capacitors (boostp's 0.6 pF to vdd, 20 um square; boostn's 0.3 pF to vss, 14 um square) sit above the left column over no device, and reach their trunks in Metal5 and TopMetal1.

Each PMOS column sits in one NWell with an ntap strip over its first row and under each row; each NMOS row has a ptap strip under it; every strip reaches its supply trunk in Metal1, and a ptap ring surrounds the core.

## Rules that need care

| Rule | Requirement |
|---|---|
| LU.b | every part of an N+ area outside an NWell lies within 20 um of a substrate tie |
| M1.e, M1.f, Mn.e, Mn.f, TM2.bR | 0.22 um beside Metal1 wider than 0.3 um, and 0.24 um beside Metal2 to Metal5 wider than 0.39 um, over a parallel run above 1 um; 0.6 um where width and run both pass 10 um; 5 um beside TopMetal2 wider than 5 um over a run above 50 um |

The kit's main KLayout deck, which signoff's DRC runs whole on every drawn cell, checks the wide-line rules as they are stated. Its LU.b flags an N+ area only when no part of it lies within 20 um of a tie, so it does not check that every part does. The script of the project's own that the specification asks for is not written yet and is listed in signoff/pending as layout-rule-script. The core is drawn to both rules: the tie strips and the ring above, and trunks of 0.4 um on a 0.8 um pitch.

## Checks and figures

signoff/trisca_core.toml (kind analog) signs off ota_core alone: the kit's DRC decks, LVS (Magic extraction, netgen) and the dc_gain row on the extracted netlist. signoff/trisca.toml gives ota_core its layout key, so every bench of the stage simulates the extracted core. A planted fault (tests/faults/layout_pair_strap_missing.patch) leaves out the fold1 track of the middle input row, and lvs must fail with it.

Wiring capacitance of some nodes, the sum of the extracted netlist's capacitors on each net (extracted layout, `signoff extract signoff/trisca_core.toml ota_core` at revision 4c71d5e):

| Net | Wiring (fF) | Net | Wiring (fF) |
|---|---|---|---|
| fold1 | 183 | gate4 (boostp's output) | 59 |
| fold2 | 177 | gate6 (boostn's output) | 52 |
| mirror | 128 | boostp's folding nodes | 68, 71 |
| casc5, casc6 | 77, 74 | boostn's folding nodes | 36, 31 |
| out | 71 | inp, inn | 15, 23 |

The cell is 164.3 um by 180.8 um (29733 um², signoff's figure ota_core.area_um2 in CI's run of revision 4c71d5e). Each figure of the stage with the extracted core is in the datasheet, with the run that made it.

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

The devices of tgate_dummy have source and drain both on a, but their gates are on on and onb, so LVS does not drop them as shorted dummies. It compares their sizes like any other device (a PMOS drawn with three fingers fails with W=13.5 against 18), and the extracted netlist that the benches simulate keeps all five fingers. Note that Magic gives the whole PMOS diffusion of node a to one finger's source (as = 5.99 um², ps = 49.7 um) and leaves as = 0 on the other three, for which the kit's subcircuit then computes both as and ad by its own rule. The dummy PMOS therefore simulates with 16.0 um² of junction on a (x in the stage) where 8.2 um² is drawn and the schematic has 8.2 um². The NMOS comes out at 0.51 um², as drawn. Every device of tgate and tgate_x has both areas set, and they add up as drawn.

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

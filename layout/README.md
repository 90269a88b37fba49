# Drawn core

layout/ota_core.tcl is the Magic script that draws ota_core: the folded-cascode OTA, its two boosters (boostn, boostp) and its bias generator, as one flat cell of the kit's own devices. `make layout` runs it in batch mode and writes build/layout/ota_core.gds (with build/layout/magic.log); nothing else is written, and no GDS, extraction or waveform is committed. The capacitors, switches and clock generator of the stage stay schematic.

![ota_core as drawn](../doc/plots/ota_core_layout.png)

The picture is made by `make layout-plot` (scripts/plot_layout.py, the kit's KLayout layer colours) from the GDS that `make layout` builds.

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

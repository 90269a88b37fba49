# Drawn core

Not drawn yet. This folder will hold layout/ota_core.tcl, the Magic script that draws the OTA with its two boosters and its bias generator.

The input pair is a common-centroid ABBA/BAAB quad with dummies, the M7/M8 mirror is interdigitated with its M5/M6 cascodes, M9/M10 are matched, and each booster's input pair sits beside the nodes that it senses. Once drawn, ota_core loses its estimated wire loads, gets its layout key in signoff/trisca.toml, and gets a configuration of kind analog (signoff/trisca_core.toml) with the dc_gain row on it alone. The capacitors, switches and clock generator stay schematic.

Two of the kit's rules need care in this core:

| Rule | Requirement |
|---|---|
| LU.b | every part of an N+ area outside an NWell lies within 20 um of a substrate tie |
| M1.e, M1.f, Mn.e, Mn.f, TM2.bR | 0.22 um beside Metal1 wider than 0.3 um, and 0.24 um beside Metal2 to Metal5 wider than 0.39 um, over a parallel run above 1 um; 0.6 um where width and run both pass 10 um; 5 um beside TopMetal2 wider than 5 um over a run above 50 um |

Both are in the kit's main KLayout deck, which signoff's DRC runs whole on every drawn cell, so the project writes no second script that measures them. The specification asks for such a script, and its absence is listed in signoff/pending as layout-rule-script. The core is drawn to both rules from the start: a substrate tie ring surrounds it, and wide supply lines keep the wider spacing.

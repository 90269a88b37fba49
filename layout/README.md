# Drawn core

Not drawn yet. This folder will hold layout/ota_core.tcl, the Magic script that draws the OTA with its bias generator.

The input pair is a common-centroid ABBA/BAAB quad with dummies, and the M7/M8 mirror is interdigitated with its M5/M6 cascodes. Once drawn, ota_core loses its estimated wire loads, gets its layout key in signoff/trisca.toml, and gets a configuration of kind analog (signoff/trisca_core.toml) with the dc_gain row on it alone. The capacitors, switches and clock generator stay schematic.

Two of the kit's rules are measured by a script of the project's own as well as by signoff's DRC, on the layout that the Magic script generates:

| Rule | Requirement |
|---|---|
| LU.b | every part of an N+ area outside an NWell lies within 20 um of a substrate tie |
| wide-metal space | 0.22 um beside Metal1 wider than 0.3 um, and 0.24 um beside Metal2 to Metal5 wider than 0.39 um, over a parallel run above 1 um; 0.6 um where width and run both pass 10 um; 5 um beside TopMetal2 wider than 5 um over a run above 50 um |

The script runs in CI beside signoff's DRC, and its tests feed it one small layout that violates each rule (an N+ area 25 um from the nearest tie, and a wide Metal2 line 0.21 um from its neighbour over 5 um), each of which it must report.

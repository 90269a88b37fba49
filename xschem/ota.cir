.subckt ota vdd vss inp inn out vbn vbp vbpc vbnc
* pins: inp=in inn=in out=out vbn=in vbp=in vbpc=in vbnc=in

* input pair and tail
XM0 tail vbn vss vss sg13_lv_nmos w=40u l=0.5u ng=5 ; 106 uA, sets the slew rate, about five times XMDN
XM1 fold1 inp tail vss sg13_lv_nmos w=24u l=0.25u ng=6 ; gm1 1.05 mS at 53 uA and IC 0.7, small gate for low Cin
XM2 fold2 inn tail vss sg13_lv_nmos w=24u l=0.25u ng=6 ; matched to XM1

* folding sources
XM9 fold1 vbp vdd vdd sg13_lv_pmos w=506u l=1u ng=23 ; 113 uA at IC 1, above the tail so that XM3 and XM4 stay on while slewing
XM10 fold2 vbp vdd vdd sg13_lv_pmos w=506u l=1u ng=23 ; matched to XM9

* pmos cascodes
XM3 mirror vbpc fold1 vdd sg13_lv_pmos w=160u l=0.5u ng=16 ; 60 uA at IC 0.8, 0.5 um trades gm ro against the folding pole
XM4 out vbpc fold2 vdd sg13_lv_pmos w=160u l=0.5u ng=16 ; matched to XM3

* high-swing cascode mirror
XM5 mirror vbnc casc5 vss sg13_lv_nmos w=132u l=1.2u ng=13 ; 60 uA at IC 0.7, L for gm ro, held short because XM5 sits in triode and its gate capacitance slows casc5
XM6 out vbnc casc6 vss sg13_lv_nmos w=132u l=1.2u ng=13 ; matched to XM5
XM7 casc5 mirror vss vss sg13_lv_nmos w=108u l=1.2u ng=9 ; 60 uA at IC 0.8, L traded against the mirror doublet
XM8 casc6 mirror vss vss sg13_lv_nmos w=108u l=1.2u ng=9 ; matched to XM7

* wire loads
XC1 fold1 vss cparasitic c=15f ; wide folding node
XC2 fold2 vss cparasitic c=15f ; wide folding node
XC3 mirror vss cparasitic c=15f ; mirror gates
XC4 out vss cparasitic c=10f ; estimate
XC5 tail vss cparasitic c=5f ; estimate
.ends

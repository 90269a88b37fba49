.subckt ota vdd vss inp inn out vbn vbp vbpc vbnc
* pins: inp=in inn=in out=out vbn=in vbp=in vbpc=in vbnc=in

* input pair and tail
XM0 tail vbn vss vss sg13_lv_nmos w=80u l=0.5u ng=10 ; 200 uA near IC 2, short vdsat keeps vcmi low
XM1 fold1 inp tail vss sg13_lv_nmos w=20u l=0.5u ng=4 ; gm1 1.25 mS at 100 uA, area 10 um2 for offset and Cin
XM2 fold2 inn tail vss sg13_lv_nmos w=20u l=0.5u ng=4 ; matched to XM1

* folding sources
XM9 fold1 vbp vdd vdd sg13_lv_pmos w=1056u l=1u ng=48 ; 240 uA at IC 1, 1 um for ro
XM10 fold2 vbp vdd vdd sg13_lv_pmos w=1056u l=1u ng=48 ; matched to XM9

* pmos cascodes
XM3 mirror vbpc fold1 vdd sg13_lv_pmos w=240u l=0.35u ng=24 ; 140 uA at IC 0.9, short for the folding pole
XM4 out vbpc fold2 vdd sg13_lv_pmos w=240u l=0.35u ng=24 ; matched to XM3

* high-swing cascode mirror
XM5 mirror vbnc casc5 vss sg13_lv_nmos w=240u l=1u ng=24 ; 140 uA at IC 0.8, 1 um for gm ro
XM6 out vbnc casc6 vss sg13_lv_nmos w=240u l=1u ng=24 ; matched to XM5
XM7 casc5 mirror vss vss sg13_lv_nmos w=300u l=1.5u ng=30 ; 140 uA at IC 0.9, L traded against the mirror pole
XM8 casc6 mirror vss vss sg13_lv_nmos w=300u l=1.5u ng=30 ; matched to XM7

* wire loads
XC1 fold1 vss cparasitic c=15f ; wide folding node
XC2 fold2 vss cparasitic c=15f ; wide folding node
XC3 mirror vss cparasitic c=15f ; mirror gates
XC4 out vss cparasitic c=10f ; estimate
XC5 tail vss cparasitic c=5f ; estimate
.ends

.subckt ota vdd vss inp inn out vbn vbp vbpc vbnc vbnb
* pins: inp=in inn=in out=out vbn=in vbp=in vbpc=in vbnc=in vbnb=in

* input pair and tail
XM0 tail vbn vss vss sg13_lv_nmos w=40u l=0.5u ng=5 ; 106 uA, sets the slew rate, about five times XMDN
XM1 fold1 inp tail vss sg13_lv_nmos w=24u l=0.25u ng=6 ; gm1 1.05 mS at 53 uA and IC 0.7, small gate for low Cin
XM2 fold2 inn tail vss sg13_lv_nmos w=24u l=0.25u ng=6 ; matched to XM1

* folding sources
XM9 fold1 vbp vdd vdd sg13_lv_pmos w=506u l=1u ng=23 ; 113 uA at IC 1, above the tail so that XM3 and XM4 stay on while slewing
XM10 fold2 vbp vdd vdd sg13_lv_pmos w=506u l=1u ng=23 ; matched to XM9

* pmos cascodes
XM3 mirror vbpc fold1 vdd sg13_lv_pmos w=80u l=0.25u ng=8 ; 60 uA at IC 0.8, short since the gain is in the booster, small gate and folding-node load
XM4 out gate4 fold2 vdd sg13_lv_pmos w=80u l=0.25u ng=8 ; matched to XM3, gate driven by xboostp

* high-swing cascode mirror
XM5 mirror vbnc casc5 vss sg13_lv_nmos w=55u l=0.5u ng=5 ; 60 uA at IC 0.7, sits in triode, short so its gate does not slow casc5
XM6 out gate6 casc6 vss sg13_lv_nmos w=55u l=0.5u ng=5 ; matched to XM5, gate driven by xboostn
XM7 casc5 mirror vss vss sg13_lv_nmos w=108u l=1.2u ng=9 ; 60 uA at IC 0.8, L traded against the mirror doublet
XM8 casc6 mirror vss vss sg13_lv_nmos w=108u l=1.2u ng=9 ; matched to XM7

* gain boosting: each booster holds the drain of a current source at its mirror partner's
xboostn vdd vss casc5 casc6 gate6 vbp vbnb vbnc boostn
xboostp vdd vss fold1 fold2 gate4 vbn vbp vbpc vbnc boostp

.ends

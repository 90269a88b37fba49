.subckt boostn vdd vss inp inn out vbp vbnb vbnc
* pins: inp=in inn=in out=out vbp=in vbnb=in vbnc=in

* pmos input pair, because its inputs sit at 0.1 to 0.15 V
XTAIL source vbp vdd vdd sg13_lv_pmos w=132u l=1u ng=6 ; 31 uA, 22 um fingers as xmdp, since the kit's pmos loses current density above 15 um a finger
XIN1 fold1 inp source vdd sg13_lv_pmos w=17u l=0.25u ng=2 ; 16 uA near IC 1, gm sets the crossover with XCOMP
XIN2 fold2 inn source vdd sg13_lv_pmos w=17u l=0.25u ng=2 ; matched to XIN1

* folding sinks
XSINK1 fold1 vbnb vss vss sg13_lv_nmos w=30u l=0.5u ng=5 ; 24 uA, five xmbnb fingers, low IC for a knee well under the fold node
XSINK2 fold2 vbnb vss vss sg13_lv_nmos w=30u l=0.5u ng=5 ; matched to XSINK1

* cascodes and pmos mirror
XCASC1 load vbnc fold1 vss sg13_lv_nmos w=20u l=0.5u ng=2 ; 8 uA, wide so that the fold nodes sit above casc5
XCASC2 out vbnc fold2 vss sg13_lv_nmos w=20u l=0.5u ng=2 ; matched to XCASC1
XLOAD1 load load vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1 ; short, for a mirror pole far above the crossover
XLOAD2 out load vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1 ; matched to XLOAD1

* compensation
XCOMP out vss cap_cmim w=14u l=14u ; 0.3 pF beside the gate of xm6, loop crossover near 70 MHz at tt on the drawn core

.ends

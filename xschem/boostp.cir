.subckt boostp vdd vss inp inn out vbn vbp vbpc vbnc
* pins: inp=in inn=in out=out vbn=in vbp=in vbpc=in vbnc=in

* nmos input pair, because its inputs sit about 0.18 V below vdd
XTAIL source vbn vss vss sg13_lv_nmos w=11.4u l=0.5u ng=2 ; 35 uA at the xm0 density
XIN1 fold1 inp source vss sg13_lv_nmos w=9u l=0.25u ng=2 ; 17 uA, small gates on the folding nodes of the ota
XIN2 fold2 inn source vss sg13_lv_nmos w=9u l=0.25u ng=2 ; matched to XIN1

* folding sources
XSOURCE1 fold1 vbp vdd vdd sg13_lv_pmos w=154u l=1u ng=7 ; 34 uA, xm9 density and finger width, so the fold nodes share xm9's margin
XSOURCE2 fold2 vbp vdd vdd sg13_lv_pmos w=154u l=1u ng=7 ; matched to XSOURCE1

* cascodes
XCASC1 mirror vbpc fold1 vdd sg13_lv_pmos w=33.25u l=0.25u ng=5 ; 17 uA, two thirds of the xm3 density: its gm sets the fold nodes' pole, kept past the loop's crossover with the drawn wiring
XCASC2 out vbpc fold2 vdd sg13_lv_pmos w=33.25u l=0.25u ng=5 ; matched to XCASC1

* high-swing cascode mirror, since a simple mirror leaves the gain under 34 dB
XMCASC1 mirror vbnc low1 vss sg13_lv_nmos w=18u l=0.5u ng=2 ; near the xm5 density at 17 uA
XMCASC2 out vbnc low2 vss sg13_lv_nmos w=18u l=0.5u ng=2 ; matched to XMCASC1
XMIRROR1 low1 mirror vss vss sg13_lv_nmos w=12u l=0.5u ng=2 ; short, for a mirror pole far above the crossover
XMIRROR2 low2 mirror vss vss sg13_lv_nmos w=12u l=0.5u ng=2 ; matched to XMIRROR1

* compensation
XCOMP vdd out cap_cmim w=20u l=20u ; 0.6 pF to vdd, as xm4's source is: loop crossover near 50 MHz at tt on the drawn core

.ends

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 1 {name=p0 lab=vdd}
C {iopin.sym} -200 120 0 1 {name=p1 lab=vss}
C {ipin.sym} -200 -200 0 0 {name=p2 lab=iref}
C {opin.sym} 3200 -370 0 0 {name=p3 lab=vbn}
C {opin.sym} 3200 -330 0 0 {name=p4 lab=vbp}
C {opin.sym} 3200 -290 0 0 {name=p5 lab=vbpc}
C {opin.sym} 3200 -250 0 0 {name=p6 lab=vbnc}
C {opin.sym} 3200 -210 0 0 {name=p7 lab=vcmi}
C {opin.sym} 3200 -170 0 0 {name=p8 lab=vbnb}
N -200 -400 400 -400 {lab=vdd}
N 400 -400 800 -400 {lab=vdd}
N 800 -400 1200 -400 {lab=vdd}
N 1200 -400 1600 -400 {lab=vdd}
N 1600 -400 2000 -400 {lab=vdd}
N 2000 -400 2400 -400 {lab=vdd}
N 2400 -400 2800 -400 {lab=vdd}
N -200 120 0 120 {lab=vss}
N 0 120 400 120 {lab=vss}
N 400 120 800 120 {lab=vss}
N 800 120 1200 120 {lab=vss}
N 1200 120 1600 120 {lab=vss}
N 1600 120 2000 120 {lab=vss}
N 2000 120 2400 120 {lab=vss}
N 2400 120 2800 120 {lab=vss}
N 2800 120 2920 120 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 0 0 1 {name=MREF w=8u l=2u ng=1 model=sg13_lv_nmos spiceprefix=X}
N -200 -200 0 -200 {lab=iref}
N 0 -200 0 -60 {lab=iref}
N 0 -60 0 -30 {lab=iref}
N 40 0 60 0 {lab=iref}
N 60 0 60 -60 {lab=iref}
N 60 -60 0 -60 {lab=iref}
N 0 0 0 30 {lab=vss}
N 0 30 0 120 {lab=vss}
N 60 0 60 60 {lab=iref}
N 60 60 360 60 {lab=iref}
N 360 60 760 60 {lab=iref}
N 760 60 1160 60 {lab=iref}
T {10 uA bench reference} 80 -25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 -300 0 0 {name=MDP w=132u l=1u ng=6 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 0 0 0 {name=MSINK w=14.5u l=2u ng=2 model=sg13_lv_nmos spiceprefix=X}
N 400 -300 400 -330 {lab=vdd}
N 400 -330 400 -400 {lab=vdd}
N 400 0 400 30 {lab=vss}
N 400 30 400 120 {lab=vss}
N 360 -300 360 -240 {lab=vbp}
N 360 -240 400 -240 {lab=vbp}
N 400 -270 400 -240 {lab=vbp}
N 400 -240 400 -160 {lab=vbp}
N 400 -160 400 -30 {lab=vbp}
N 360 0 360 60 {lab=iref}
N 400 -160 440 -160 {lab=vbp}
C {lab_pin.sym} 440 -160 0 1 {name=l1 sig_type=std_logic lab=vbp}
T {20 uA at the XM9 density, two
thirds of the first cut's density} 520 -325 0 0 0.2 0.2 {}
T {20 uA, under two units
because its vds is higher} 520 -25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -300 0 0 {name=MBPC w=2.6u l=0.5u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=MSINKC w=8u l=2u ng=1 model=sg13_lv_nmos spiceprefix=X}
N 800 -300 800 -330 {lab=vdd}
N 800 -330 800 -400 {lab=vdd}
N 800 0 800 30 {lab=vss}
N 800 30 800 120 {lab=vss}
N 760 -300 760 -240 {lab=vbpc}
N 760 -240 800 -240 {lab=vbpc}
N 800 -270 800 -240 {lab=vbpc}
N 800 -240 800 -160 {lab=vbpc}
N 800 -160 800 -30 {lab=vbpc}
N 760 0 760 60 {lab=iref}
N 800 -160 840 -160 {lab=vbpc}
C {lab_pin.sym} 840 -160 0 1 {name=l2 sig_type=std_logic lab=vbpc}
T {35 times the XM4 density, leaves
XM4 24 mV and XM10 22 mV at ss_hot} 920 -325 0 0 0.2 0.2 {}
T {10 uA} 920 -25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 -300 0 1 {name=MQUIET w=44u l=1u ng=2 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 0 0 0 {name=MQUIETSINK w=7.25u l=2u ng=1 model=sg13_lv_nmos spiceprefix=X}
N 1200 -300 1200 -330 {lab=vdd}
N 1200 -330 1200 -400 {lab=vdd}
N 1200 0 1200 30 {lab=vss}
N 1200 30 1200 120 {lab=vss}
N 1240 -300 1260 -300 {lab=vbp_quiet}
N 1260 -300 1260 -240 {lab=vbp_quiet}
N 1260 -240 1200 -240 {lab=vbp_quiet}
N 1200 -270 1200 -240 {lab=vbp_quiet}
N 1200 -240 1200 -30 {lab=vbp_quiet}
N 1160 0 1160 60 {lab=iref}
N 1260 -240 1560 -240 {lab=vbp_quiet}
N 1560 -240 1960 -240 {lab=vbp_quiet}
N 1960 -240 2360 -240 {lab=vbp_quiet}
N 2360 -240 2760 -240 {lab=vbp_quiet}
C {lab_wire.sym} 1420 -240 0 0 {name=l3 sig_type=std_logic lab=vbp_quiet}
T {XMDP density} 1280 -325 0 0 0.2 0.2 {}
T {10 uA, half of XMSINK} 1320 -25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 -300 0 0 {name=MSRCC w=176u l=1u ng=8 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 0 0 0 {name=MBNC w=4.2u l=1.2u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 0 0 0 {name=MBNC2 w=1.5u l=0.2u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -30 0 1 {name=l40 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1680 0 0 0 {name=l41 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1720 30 0 1 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 0 0 1 {name=l43 sig_type=std_logic lab=vss}
N 1600 -300 1600 -330 {lab=vdd}
N 1600 -330 1600 -400 {lab=vdd}
N 1600 0 1600 30 {lab=vss}
N 1600 30 1600 120 {lab=vss}
N 1560 -300 1560 -240 {lab=vbp_quiet}
N 1560 0 1540 0 {lab=vbnc}
N 1540 0 1540 -60 {lab=vbnc}
N 1540 -60 1600 -60 {lab=vbnc}
N 1600 -270 1600 -160 {lab=vbnc}
N 1600 -160 1600 -60 {lab=vbnc}
N 1600 -60 1600 -30 {lab=vbnc}
N 1600 -160 1640 -160 {lab=vbnc}
C {lab_pin.sym} 1640 -160 0 1 {name=l4 sig_type=std_logic lab=vbnc}
T {40 uA, so that vbnc recovers
from the output's kick early
in the hold} 1720 -325 0 0 0.2 0.2 {}
T {XMBNC 100 and XMBNC2 16 times the
XM6 density. The short XMBNC2 lifts vbnc
at -40 C, so that casc5 clears XM7's vdsat
cold as well as hot} 1780 -25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 -300 0 0 {name=MSRCNB w=22u l=1u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 0 0 0 {name=MBNB w=6u l=0.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
N 2000 -300 2000 -330 {lab=vdd}
N 2000 -330 2000 -400 {lab=vdd}
N 2000 0 2000 30 {lab=vss}
N 2000 30 2000 120 {lab=vss}
N 1960 -300 1960 -240 {lab=vbp_quiet}
N 1960 0 1940 0 {lab=vbnb}
N 1940 0 1940 -60 {lab=vbnb}
N 1940 -60 2000 -60 {lab=vbnb}
N 2000 -270 2000 -160 {lab=vbnb}
N 2000 -160 2000 -60 {lab=vbnb}
N 2000 -60 2000 -30 {lab=vbnb}
N 2000 -160 2040 -160 {lab=vbnb}
C {lab_pin.sym} 2040 -160 0 1 {name=l5 sig_type=std_logic lab=vbnb}
T {5 uA} 2120 -325 0 0 0.2 0.2 {}
T {one finger of the booster's
sinks, low IC} 2120 -25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2380 -300 0 0 {name=MSRCN w=88u l=1u ng=4 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2420 0 0 1 {name=MDN w=7.6u l=0.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
N 2400 -300 2400 -330 {lab=vdd}
N 2400 -330 2400 -400 {lab=vdd}
N 2400 0 2400 30 {lab=vss}
N 2400 30 2400 120 {lab=vss}
N 2360 -300 2360 -240 {lab=vbp_quiet}
N 2440 0 2460 0 {lab=vbn}
N 2460 0 2460 -60 {lab=vbn}
N 2460 -60 2400 -60 {lab=vbn}
N 2400 -270 2400 -160 {lab=vbn}
N 2400 -160 2400 -60 {lab=vbn}
N 2400 -60 2400 -30 {lab=vbn}
N 2460 0 2760 0 {lab=vbn}
N 2400 -160 2440 -160 {lab=vbn}
C {lab_pin.sym} 2440 -160 0 1 {name=l6 sig_type=std_logic lab=vbn}
T {20 uA} 2520 -325 0 0 0.2 0.2 {}
T {XM0 over 5, about one finger of XM0} 2480 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2780 -300 0 0 {name=MSRCM w=88u l=1u ng=4 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2780 -120 0 0 {name=MCM1 w=1u l=0.25u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2780 0 0 0 {name=MCM0 w=12u l=0.5u ng=2 model=sg13_lv_nmos spiceprefix=X}
N 2800 -300 2800 -330 {lab=vdd}
N 2800 -330 2800 -400 {lab=vdd}
N 2800 0 2800 30 {lab=vss}
N 2800 30 2800 120 {lab=vss}
N 2760 -300 2760 -240 {lab=vbp_quiet}
N 2760 -120 2740 -120 {lab=vcmi}
N 2740 -120 2740 -180 {lab=vcmi}
N 2740 -180 2800 -180 {lab=vcmi}
N 2800 -270 2800 -210 {lab=vcmi}
N 2800 -210 2800 -180 {lab=vcmi}
N 2800 -180 2800 -150 {lab=vcmi}
N 2800 -210 3200 -210 {lab=vcmi}
N 2800 -120 2920 -120 {lab=vss}
N 2920 -120 2920 120 {lab=vss}
N 2800 -90 2800 -30 {lab=tailr}
C {lab_wire.sym} 2800 -60 0 0 {name=l7 sig_type=std_logic lab=tailr}
T {20 uA} 2940 -325 0 0 0.2 0.2 {}
T {XM1 at 9 times its current
density, sets the tail margin} 2940 -145 0 0 0.2 0.2 {}
T {XM0 at 2/3 of its current density,
in triode, 26 to 94 mV inside its
knee over the corners (66 mV at tt)} 2940 -25 0 0 0.2 0.2 {}
T {reference and vbp} -20 -520 0 0 0.25 0.25 {}
T {pmos cascode bias} 740 -520 0 0 0.25 0.25 {}
T {quiet pmos line} 1140 -520 0 0 0.25 0.25 {}
T {the branches for vbn, vbnc and vcmi take their gate
from this diode and not from vbp, because the folding
nodes kick vbp at every hold start and it recovers over
about 200 ns on the gates of XM9 and XM10} 1140 -490 0 0 0.2 0.2 {}
T {nmos cascode bias} 1540 -520 0 0 0.25 0.25 {}
T {sinks of xboostn} 1940 -520 0 0 0.25 0.25 {}
T {vbn} 2340 -520 0 0 0.25 0.25 {}
T {input common mode from replicas of XM1 and XM0} 2740 -520 0 0 0.25 0.25 {}

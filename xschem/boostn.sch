v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pmos input pair, because its
inputs sit at 0.1 to 0.15 V} -140 -428 0 0 0.2 0.2 {}
T {31 uA, 22 um fingers as xmdp, since the kit's
pmos loses current density above 15 um a finger} 480 -385 0 0 0.15 0.15 {}
T {16 uA near IC 1, gm sets
the crossover with XCOMP} 130 -245 0 1 0.15 0.15 {}
T {matched to XIN1} 600 -225 0 0 0.15 0.15 {}
T {cascodes and pmos mirror} 1090 -425 0 0 0.2 0.2 {}
T {short, for a mirror pole far
above the crossover} 960 -345 0 0 0.15 0.15 {}
T {matched to XLOAD1} 1400 -345 0 1 0.15 0.15 {}
T {8 uA, one 10 um finger, so that the
fold nodes sit low enough for XCASC2
to stay saturated at ff_hot} 1040 -205 0 0 0.15 0.15 {}
T {matched to XCASC1} 1320 -205 0 1 0.15 0.15 {}
T {folding sinks} 1040 -45 0 0 0.2 0.2 {}
T {24 uA, five xmbnb fingers,
low IC for a knee well under
the fold node} 1040 -5 0 0 0.15 0.15 {}
T {matched to XSINK1} 1320 -5 0 1 0.15 0.15 {}
T {compensation} 1680 -165 0 0 0.2 0.2 {}
T {0.3 pF beside the gate of xm6, loop crossover
near 70 MHz at tt on the drawn core} 1680 -140 0 0 0.15 0.15 {}
N 340 -360 420 -360 {lab=vdd}
N 180 -200 260 -200 {lab=vdd}
N 500 -200 420 -200 {lab=vdd}
N 340 -330 340 -260 {lab=source}
N 180 -230 180 -260 {lab=source}
N 180 -260 300 -260 {lab=source}
N 300 -260 340 -260 {lab=source}
N 340 -260 500 -260 {lab=source}
N 500 -260 500 -230 {lab=source}
N -160 -440 340 -440 {lab=vdd}
N 340 -440 900 -440 {lab=vdd}
N 900 -440 1460 -440 {lab=vdd}
N 340 -390 340 -440 {lab=vdd}
N -160 -360 300 -360 {lab=vbp}
N -160 -300 580 -300 {lab=inn}
N 580 -300 580 -200 {lab=inn}
N 580 -200 540 -200 {lab=inn}
N -160 -200 140 -200 {lab=inp}
N 900 -360 820 -360 {lab=vdd}
N 1460 -360 1540 -360 {lab=vdd}
N 900 -180 980 -180 {lab=vss}
N 1460 -180 1380 -180 {lab=vss}
N 900 20 980 20 {lab=vss}
N 1460 20 1380 20 {lab=vss}
N 900 -390 900 -440 {lab=vdd}
N 1460 -390 1460 -440 {lab=vdd}
N 940 -360 1180 -360 {lab=load}
N 1180 -360 1420 -360 {lab=load}
N 900 -330 900 -270 {lab=load}
N 900 -270 900 -210 {lab=load}
N 900 -270 1100 -270 {lab=load}
N 1100 -270 1180 -270 {lab=load}
N 1180 -270 1180 -360 {lab=load}
N 1460 -330 1460 -270 {lab=out}
N 1460 -270 1460 -210 {lab=out}
N -160 20 860 20 {lab=vbnb}
N 900 -150 900 -60 {lab=fold1}
N 900 -60 900 -10 {lab=fold1}
N 1460 -150 1460 -100 {lab=fold2}
N 1460 -100 1460 -10 {lab=fold2}
N 180 -170 180 -60 {lab=fold1}
N 180 -60 420 -60 {lab=fold1}
N 420 -60 900 -60 {lab=fold1}
N 500 -170 500 -100 {lab=fold2}
N 500 -100 640 -100 {lab=fold2}
N 640 -100 1460 -100 {lab=fold2}
N -160 120 900 120 {lab=vss}
N 900 120 1460 120 {lab=vss}
N 1460 120 1660 120 {lab=vss}
N 900 50 900 120 {lab=vss}
N 1460 50 1460 120 {lab=vss}
N 1460 -270 1660 -270 {lab=out}
N 1660 -270 1800 -270 {lab=out}
N 1660 -270 1660 -240 {lab=out}
N 1660 -180 1660 120 {lab=vss}
C {iopin.sym} -160 -440 0 1 {name=p0 lab=vdd}
C {iopin.sym} -160 120 0 1 {name=p1 lab=vss}
C {ipin.sym} -160 -200 0 0 {name=p2 lab=inp}
C {ipin.sym} -160 -300 0 0 {name=p3 lab=inn}
C {opin.sym} 1800 -270 0 0 {name=p4 lab=out}
C {ipin.sym} -160 -360 0 0 {name=p5 lab=vbp}
C {ipin.sym} -160 20 0 0 {name=p6 lab=vbnb}
C {ipin.sym} -160 -120 0 0 {name=p7 lab=vbnc}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -360 0 0 {name=TAIL w=198u l=1u ng=9 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -200 0 0 {name=IN1 w=17u l=0.25u ng=2 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -200 0 1 {name=IN2 w=17u l=0.25u ng=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -360 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 260 -200 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 -200 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 300 -260 0 0 {name=l4 sig_type=std_logic lab=source}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 -360 0 1 {name=LOAD1 w=5u l=0.5u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 -360 0 0 {name=LOAD2 w=5u l=0.5u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 -180 0 0 {name=CASC1 w=10u l=0.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 -180 0 1 {name=CASC2 w=10u l=0.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 20 0 0 {name=SINK1 w=30u l=0.5u ng=5 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 20 0 1 {name=SINK2 w=30u l=0.5u ng=5 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -360 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1540 -360 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 -180 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 -180 0 0 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 20 0 1 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 20 0 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1100 -270 0 0 {name=l11 sig_type=std_logic lab=load}
C {lab_pin.sym} 860 -180 0 0 {name=l12 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1500 -180 0 1 {name=l13 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1500 20 0 1 {name=l14 sig_type=std_logic lab=vbnb}
C {lab_wire.sym} 420 -60 0 0 {name=l15 sig_type=std_logic lab=fold1}
C {lab_wire.sym} 640 -100 0 0 {name=l16 sig_type=std_logic lab=fold2}
C {sg13g2_pr/cap_cmim.sym} 1660 -210 0 1 {name=COMP w=14u l=14u model=cap_cmim spiceprefix=X}

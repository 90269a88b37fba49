v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -100 0 1 {name=p0 lab=a}
C {iopin.sym} 760 100 0 0 {name=p1 lab=b}
C {ipin.sym} -200 0 0 0 {name=p2 lab=on}
C {ipin.sym} 760 0 2 0 {name=p3 lab=onb}
C {iopin.sym} -200 200 0 1 {name=p4 lab=vdd}
C {iopin.sym} -200 240 0 1 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN w=6u l=0.35u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 2 0 {name=MP w=44u l=0.13u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
N -200 -100 20 -100 {lab=a}
N 20 -100 380 -100 {lab=a}
N 380 -100 540 -100 {lab=a}
N 20 -30 20 -100 {lab=a}
N 380 -30 380 -100 {lab=a}
N 20 30 20 100 {lab=b}
N 380 30 380 100 {lab=b}
N 20 100 380 100 {lab=b}
N 380 100 540 100 {lab=b}
N 540 100 760 100 {lab=b}
N -200 0 -20 0 {lab=on}
N 760 0 420 0 {lab=onb}
N 20 0 140 0 {lab=vss}
C {lab_pin.sym} 140 0 0 1 {name=l1 sig_type=std_logic lab=vss}
N 380 0 260 0 {lab=vdd}
C {lab_pin.sym} 260 0 0 0 {name=l2 sig_type=std_logic lab=vdd}
T {the gate that releases x: at vcmi the pmos
carries the conduction, and an nmos a quarter
of the plain gate's needs only a small dummy,
whose gate, on in the hold, leaks into x} -60 -210 0 0 0.2 0.2 {}
T {6u: a 24u nmos needed a 9u dummy, whose
gate leaked 0.48 nA into x at ff_hot} -120 130 0 0 0.2 0.2 {}
T {as the plain gate's pmos, its well
on vcm in the stage} 240 130 0 0 0.2 0.2 {}

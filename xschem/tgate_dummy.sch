v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -100 0 1 {name=p0 lab=a}
C {ipin.sym} -200 0 0 0 {name=p1 lab=on}
C {ipin.sym} 760 0 2 0 {name=p2 lab=onb}
C {iopin.sym} -200 200 0 1 {name=p3 lab=vdd}
C {iopin.sym} -200 240 0 1 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN w=0.75u l=0.35u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 2 0 {name=MP w=18u l=0.13u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N -200 -100 20 -100 {lab=a}
N 20 -100 380 -100 {lab=a}
N 380 -100 540 -100 {lab=a}
N 20 -30 20 -100 {lab=a}
N 380 -30 380 -100 {lab=a}
N 20 30 20 100 {lab=a}
N 380 30 380 100 {lab=a}
N 20 100 380 100 {lab=a}
N -200 0 -20 0 {lab=on}
N 760 0 420 0 {lab=onb}
N 20 0 140 0 {lab=vss}
C {lab_pin.sym} 140 0 0 1 {name=l1 sig_type=std_logic lab=vss}
N 380 0 260 0 {lab=vdd}
C {lab_pin.sym} 260 0 0 0 {name=l2 sig_type=std_logic lab=vdd}
T {drain and source both on a: the channel that forms
as the switch beside it opens takes back the charge
that the switch leaves on a} -60 -210 0 0 0.2 0.2 {}
T {l as the gate's nmos, 0.75u of its 6u:
a wider one pulls the fast corners down,
and its gate, on through the hold, leaks into x} -120 130 0 0 0.2 0.2 {}
T {l as the gate's pmos, 18u of its 44u:
its width moves every corner alike
(slopes in doc/failures.md, wells then on zero)} 240 130 0 0 0.2 0.2 {}
N 380 100 540 100 {lab=a}
C {lab_pin.sym} 540 100 0 1 {name=l3 sig_type=std_logic lab=a}

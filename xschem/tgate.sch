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
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN w=24u l=0.35u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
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
T {gate charge over a full swing at tt, a and b at vdd/2:
on 41 fF, onb 41 fF
over 0.35 to 0.85 V the on charge falls from 58 to 30 fF
and the onb charge rises from 37 to 47 fF} -60 -210 0 0 0.2 0.2 {}
T {l=0.35u sits 0.12 V lower in vt than
0.13u (reverse short-channel effect),
w for 400 ohm worst at ss_cold} -120 130 0 0 0.2 0.2 {}
T {shortest l gives the most
conductance per fF of gate
near 0.65 V, where the nmos fades} 240 130 0 0 0.2 0.2 {}

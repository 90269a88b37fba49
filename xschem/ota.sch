v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input pair and tail} 200 -80 0 0 0.2 0.2 {}
T {gm1 1.05 mS at 53 uA and IC 0.7,
small gate for low Cin} 130 -45 0 1 0.15 0.15 {}
T {matched to XM1} 600 -25 0 0 0.15 0.15 {}
T {106 uA, sets the slew rate,
about five times XMDN} 480 150 0 0 0.15 0.15 {}
T {folding sources} 1110 -490 0 0 0.2 0.2 {}
T {112 uA, 5 uA above the tail at tt. At ff_hot
the tail takes 1 uA more, so a full slew there
turns XM3 or XM4 off. 34 fingers at the vbp
line's density for a low vdsat} 1000 -450 0 0 0.15 0.15 {}
T {matched to XM9} 1380 -450 0 1 0.15 0.15 {}
T {pmos cascodes} 1120 -275 0 0 0.2 0.2 {}
T {60 uA at IC 0.8, short since the
gain is in the booster, small gate
and folding-node load} 1000 -225 0 0 0.15 0.15 {}
T {three times XM3 for a low vdsat at the
top of the range, gate driven by xboostp} 1380 -225 0 1 0.15 0.15 {}
T {high-swing cascode mirror} 1000 -125 0 0 0.2 0.2 {}
T {60 uA, in triode at ff_hot only, short
so its gate does not slow casc5 and its
vgs follows XM7's vdsat over process} 1000 -85 0 0 0.15 0.15 {}
T {132/0.2 for a low vdsat at the bottom
of the range, gate driven by xboostn} 1380 -85 0 1 0.15 0.15 {}
T {60 uA, short, because the threshold that
rises at short L keeps the mirror gate 0.1 V
above vdsat at ff_hot. Costs about 4 ns of
settling at ss_hot} 920 155 0 0 0.15 0.15 {}
T {matched to XM7} 1460 155 0 1 0.15 0.15 {}
T {gain boosting: each booster holds the drain
of a current source at its mirror partner's} 1640 -510 0 0 0.2 0.2 {}
N 180 0 260 0 {lab=vss}
N 500 0 420 0 {lab=vss}
N 340 160 420 160 {lab=vss}
N 180 30 180 60 {lab=tail}
N 180 60 300 60 {lab=tail}
N 300 60 340 60 {lab=tail}
N 340 60 500 60 {lab=tail}
N 500 60 500 30 {lab=tail}
N 340 60 340 130 {lab=tail}
N -160 0 140 0 {lab=inp}
N -160 100 580 100 {lab=inn}
N 580 100 580 0 {lab=inn}
N 580 0 540 0 {lab=inn}
N -160 160 300 160 {lab=vbn}
N 860 -420 940 -420 {lab=vdd}
N 1520 -420 1440 -420 {lab=vdd}
N -160 -520 860 -520 {lab=vdd}
N 860 -520 1520 -520 {lab=vdd}
N 860 -450 860 -520 {lab=vdd}
N 1520 -450 1520 -520 {lab=vdd}
N -160 -420 820 -420 {lab=vbp}
N 860 -200 940 -200 {lab=vdd}
N 1520 -200 1440 -200 {lab=vdd}
N 860 -390 860 -360 {lab=fold1}
N 860 -360 860 -330 {lab=fold1}
N 860 -330 860 -230 {lab=fold1}
N 1520 -390 1520 -340 {lab=fold2}
N 1520 -340 1520 -290 {lab=fold2}
N 1520 -290 1520 -230 {lab=fold2}
N 180 -30 180 -330 {lab=fold1}
N 180 -330 560 -330 {lab=fold1}
N 560 -330 860 -330 {lab=fold1}
N 500 -30 500 -290 {lab=fold2}
N 500 -290 760 -290 {lab=fold2}
N 760 -290 1520 -290 {lab=fold2}
N 860 -60 940 -60 {lab=vss}
N 1520 -60 1440 -60 {lab=vss}
N 860 140 780 140 {lab=vss}
N 1520 140 1600 140 {lab=vss}
N 860 -170 860 -140 {lab=mirror}
N 860 -140 860 -90 {lab=mirror}
N 860 -140 1200 -140 {lab=mirror}
N 1200 -140 1220 -140 {lab=mirror}
N 1220 -140 1220 140 {lab=mirror}
N 900 140 1220 140 {lab=mirror}
N 1220 140 1480 140 {lab=mirror}
N 1520 -170 1520 -140 {lab=out}
N 1520 -140 1520 -90 {lab=out}
N 860 -30 860 60 {lab=casc5}
N 860 60 860 110 {lab=casc5}
N 1520 -30 1520 80 {lab=casc6}
N 1520 80 1520 110 {lab=casc6}
N -160 240 340 240 {lab=vss}
N 340 240 860 240 {lab=vss}
N 860 240 1520 240 {lab=vss}
N 340 190 340 240 {lab=vss}
N 860 170 860 240 {lab=vss}
N 1520 170 1520 240 {lab=vss}
N 1520 -140 2000 -140 {lab=out}
N 860 -360 1720 -360 {lab=fold1}
N 1520 -340 1720 -340 {lab=fold2}
N 860 60 1100 60 {lab=casc5}
N 1100 60 1720 60 {lab=casc5}
N 1520 80 1600 80 {lab=casc6}
N 1600 80 1720 80 {lab=casc6}
N 1560 -200 1880 -200 {lab=gate4}
N 1880 -200 1900 -200 {lab=gate4}
N 1900 -200 1900 -400 {lab=gate4}
N 1900 -400 1880 -400 {lab=gate4}
N 1560 -60 1880 -60 {lab=gate6}
N 1880 -60 1900 -60 {lab=gate6}
N 1900 -60 1900 20 {lab=gate6}
N 1900 20 1880 20 {lab=gate6}
C {iopin.sym} -160 -520 0 1 {name=p0 lab=vdd}
C {iopin.sym} -160 240 0 1 {name=p1 lab=vss}
C {ipin.sym} -160 0 0 0 {name=p2 lab=inp}
C {ipin.sym} -160 100 0 0 {name=p3 lab=inn}
C {opin.sym} 2000 -140 0 0 {name=p4 lab=out}
C {ipin.sym} -160 160 0 0 {name=p5 lab=vbn}
C {ipin.sym} -160 -420 0 0 {name=p6 lab=vbp}
C {ipin.sym} -160 -380 0 0 {name=p7 lab=vbpc}
C {ipin.sym} -160 -350 0 0 {name=p8 lab=vbnc}
C {ipin.sym} -160 -320 0 0 {name=p9 lab=vbnb}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 0 0 0 {name=M1 w=24u l=0.25u ng=6 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 1 {name=M2 w=24u l=0.25u ng=6 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 160 0 0 {name=M0 w=40u l=0.5u ng=5 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 0 0 1 {name=l1 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 160 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_wire.sym} 300 60 0 0 {name=l4 sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -420 0 0 {name=M9 w=748u l=1u ng=34 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 -420 0 1 {name=M10 w=748u l=1u ng=34 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 -420 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1440 -420 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1560 -420 0 1 {name=l7 sig_type=std_logic lab=vbp}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -200 0 0 {name=M3 w=80u l=0.25u ng=8 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 -200 0 1 {name=M4 w=240u l=0.25u ng=24 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 -200 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1440 -200 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 -200 0 0 {name=l10 sig_type=std_logic lab=vbpc}
C {lab_wire.sym} 560 -330 0 0 {name=l11 sig_type=std_logic lab=fold1}
C {lab_wire.sym} 760 -290 0 0 {name=l12 sig_type=std_logic lab=fold2}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 -60 0 0 {name=M5 w=55u l=0.3u ng=5 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 -60 0 1 {name=M6 w=132u l=0.2u ng=12 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 140 0 1 {name=M7 w=96u l=0.15u ng=8 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 140 0 0 {name=M8 w=96u l=0.15u ng=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 -60 0 1 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1440 -60 0 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 140 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1600 140 0 1 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 -60 0 0 {name=l17 sig_type=std_logic lab=vbnc}
C {lab_wire.sym} 1200 -140 0 0 {name=l18 sig_type=std_logic lab=mirror}
C {boostp.sym} 1800 -400 0 0 {name=Xboostp}
C {boostn.sym} 1800 20 0 0 {name=Xboostn}
C {lab_pin.sym} 1720 -400 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1720 -380 0 0 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 -320 0 0 {name=l21 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1720 -300 0 0 {name=l22 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1720 -280 0 0 {name=l23 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1720 -260 0 0 {name=l24 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1720 20 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1720 40 0 0 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 100 0 0 {name=l27 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1720 120 0 0 {name=l28 sig_type=std_logic lab=vbnb}
C {lab_pin.sym} 1720 140 0 0 {name=l29 sig_type=std_logic lab=vbnc}
C {lab_wire.sym} 1100 60 0 0 {name=l30 sig_type=std_logic lab=casc5}
C {lab_wire.sym} 1600 80 2 0 {name=l31 sig_type=std_logic lab=casc6}
C {lab_wire.sym} 1880 -200 0 0 {name=l32 sig_type=std_logic lab=gate4}
C {lab_wire.sym} 1880 -60 0 0 {name=l33 sig_type=std_logic lab=gate6}

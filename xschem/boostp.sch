v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nmos input pair, because its inputs
sit about 0.18 V below vdd} 200 -80 0 0 0.2 0.2 {}
T {17 uA, small gates on the folding
nodes of the ota} 130 -45 0 1 0.15 0.15 {}
T {matched to XIN1} 600 -25 0 0 0.15 0.15 {}
T {35 uA, near the xm0 density} 480 150 0 0 0.15 0.15 {}
T {folding sources} 1150 -490 0 0 0.2 0.2 {}
T {36 uA, xm9 density and finger width, so
the fold nodes share xm9's margin} 1000 -450 0 0 0.15 0.15 {}
T {matched to XSOURCE1} 1420 -450 0 1 0.15 0.15 {}
T {cascodes} 1170 -275 0 0 0.2 0.2 {}
T {19 uA, three quarters of the xm3 density: its gm
sets the fold nodes' pole, kept past the
loop's crossover with the drawn wiring} 1000 -225 0 0 0.15 0.15 {}
T {matched to XCASC1} 1420 -225 0 1 0.15 0.15 {}
T {high-swing cascode mirror, since a simple
mirror leaves the gain under 34 dB} 1000 -128 0 0 0.2 0.2 {}
T {19 uA at 0.8 times the xm5 density,
wide so that xmirror1 clears its knee
at ss_cold} 1000 -85 0 0 0.15 0.15 {}
T {matched to XMCASC1} 1420 -85 0 1 0.15 0.15 {}
T {short, for a mirror pole far above
the crossover} 920 155 0 0 0.15 0.15 {}
T {matched to XMIRROR1} 1500 155 0 1 0.15 0.15 {}
T {compensation} 1800 -305 0 0 0.2 0.2 {}
T {0.6 pF to vdd, as xm4's source is: loop
crossover near 50 MHz at tt on the drawn core} 1800 -280 0 0 0.15 0.15 {}
N 180 0 260 0 {lab=vss}
N 500 0 420 0 {lab=vss}
N 340 160 420 160 {lab=vss}
N 180 30 180 60 {lab=source}
N 180 60 300 60 {lab=source}
N 300 60 340 60 {lab=source}
N 340 60 500 60 {lab=source}
N 500 60 500 30 {lab=source}
N 340 60 340 130 {lab=source}
N -160 0 140 0 {lab=inp}
N -160 100 580 100 {lab=inn}
N 580 100 580 0 {lab=inn}
N 580 0 540 0 {lab=inn}
N -160 160 300 160 {lab=vbn}
N 860 -420 940 -420 {lab=vdd}
N 1560 -420 1480 -420 {lab=vdd}
N -160 -520 860 -520 {lab=vdd}
N 860 -520 1560 -520 {lab=vdd}
N 1560 -520 1780 -520 {lab=vdd}
N 860 -450 860 -520 {lab=vdd}
N 1560 -450 1560 -520 {lab=vdd}
N -160 -420 820 -420 {lab=vbp}
N 860 -200 940 -200 {lab=vdd}
N 1560 -200 1480 -200 {lab=vdd}
N 860 -390 860 -330 {lab=fold1}
N 860 -330 860 -230 {lab=fold1}
N 1560 -390 1560 -290 {lab=fold2}
N 1560 -290 1560 -230 {lab=fold2}
N 180 -30 180 -330 {lab=fold1}
N 180 -330 560 -330 {lab=fold1}
N 560 -330 860 -330 {lab=fold1}
N 500 -30 500 -290 {lab=fold2}
N 500 -290 760 -290 {lab=fold2}
N 760 -290 1560 -290 {lab=fold2}
N 860 -60 940 -60 {lab=vss}
N 1560 -60 1480 -60 {lab=vss}
N 860 140 780 140 {lab=vss}
N 1560 140 1640 140 {lab=vss}
N 860 -170 860 -140 {lab=mirror}
N 860 -140 860 -90 {lab=mirror}
N 860 -140 1280 -140 {lab=mirror}
N 1280 -140 1300 -140 {lab=mirror}
N 1300 -140 1300 140 {lab=mirror}
N 900 140 1300 140 {lab=mirror}
N 1300 140 1520 140 {lab=mirror}
N 1560 -170 1560 -140 {lab=out}
N 1560 -140 1560 -90 {lab=out}
N 860 -30 860 40 {lab=low1}
N 860 40 860 110 {lab=low1}
N 1560 -30 1560 40 {lab=low2}
N 1560 40 1560 110 {lab=low2}
N -160 240 340 240 {lab=vss}
N 340 240 860 240 {lab=vss}
N 860 240 1560 240 {lab=vss}
N 340 190 340 240 {lab=vss}
N 860 170 860 240 {lab=vss}
N 1560 170 1560 240 {lab=vss}
N 1560 -140 1780 -140 {lab=out}
N 1780 -140 1900 -140 {lab=out}
N 1780 -170 1780 -140 {lab=out}
N 1780 -230 1780 -520 {lab=vdd}
C {iopin.sym} -160 -520 0 1 {name=p0 lab=vdd}
C {iopin.sym} -160 240 0 1 {name=p1 lab=vss}
C {ipin.sym} -160 0 0 0 {name=p2 lab=inp}
C {ipin.sym} -160 100 0 0 {name=p3 lab=inn}
C {opin.sym} 1900 -140 0 0 {name=p4 lab=out}
C {ipin.sym} -160 160 0 0 {name=p5 lab=vbn}
C {ipin.sym} -160 -420 0 0 {name=p6 lab=vbp}
C {ipin.sym} -160 -380 0 0 {name=p7 lab=vbpc}
C {ipin.sym} -160 -350 0 0 {name=p8 lab=vbnc}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 0 0 0 {name=IN1 w=9u l=0.25u ng=2 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 1 {name=IN2 w=9u l=0.25u ng=2 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 160 0 0 {name=TAIL w=11.4u l=0.5u ng=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 0 0 1 {name=l1 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 160 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_wire.sym} 300 60 0 0 {name=l4 sig_type=std_logic lab=source}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -420 0 0 {name=SOURCE1 w=242u l=1u ng=11 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 -420 0 1 {name=SOURCE2 w=242u l=1u ng=11 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 -420 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 -420 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1600 -420 0 1 {name=l7 sig_type=std_logic lab=vbp}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -200 0 0 {name=CASC1 w=33.25u l=0.25u ng=5 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 -200 0 1 {name=CASC2 w=33.25u l=0.25u ng=5 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 -200 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 -200 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 -200 0 0 {name=l10 sig_type=std_logic lab=vbpc}
C {lab_wire.sym} 560 -330 0 0 {name=l11 sig_type=std_logic lab=fold1}
C {lab_wire.sym} 760 -290 0 0 {name=l12 sig_type=std_logic lab=fold2}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 -60 0 0 {name=MCASC1 w=36u l=0.5u ng=4 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 -60 0 1 {name=MCASC2 w=36u l=0.5u ng=4 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 140 0 1 {name=MIRROR1 w=12u l=0.5u ng=2 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 140 0 0 {name=MIRROR2 w=12u l=0.5u ng=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 -60 0 1 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 -60 0 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 140 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1640 140 0 1 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 -60 0 0 {name=l17 sig_type=std_logic lab=vbnc}
C {lab_wire.sym} 1280 -140 0 0 {name=l18 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1600 -200 0 1 {name=l19 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1600 -60 0 1 {name=l20 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 860 40 0 1 {name=l21 sig_type=std_logic lab=low1}
C {lab_pin.sym} 1560 40 0 0 {name=l22 sig_type=std_logic lab=low2}
C {sg13g2_pr/cap_cmim.sym} 1780 -200 0 1 {name=COMP w=20u l=20u model=cap_cmim spiceprefix=X}

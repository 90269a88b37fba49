v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -160 0 0 1 {name=p0 lab=vdd}
C {iopin.sym} -160 620 0 1 {name=p1 lab=vss}
C {ipin.sym} -160 1220 0 0 {name=p2 lab=clk}
C {opin.sym} 4820 340 0 0 {name=p3 lab=p1}
C {opin.sym} 4820 820 0 0 {name=p4 lab=p1b}
C {opin.sym} 4820 -40 0 0 {name=p5 lab=p1e}
C {opin.sym} 4820 1580 0 0 {name=p6 lab=p1eb}
C {opin.sym} 4820 2120 0 0 {name=p7 lab=p2}
C {opin.sym} 4820 2440 0 0 {name=p8 lab=p2b}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1140 0 0 {name=M2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {twice the nmos for equal edges} 40 1095 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=M1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {small, loads the 50 ohm clock line lightly} 40 1340 0 0 0.15 0.15 {}
N 20 880 20 1110 {}
N 30 880 30 1140 {}
N 20 1140 30 1140 {}
N 20 1170 20 1270 {}
N 20 1330 20 1500 {}
N 30 1300 30 1500 {}
N 20 1300 30 1300 {}
N -40 1140 -20 1140 {}
N -40 1300 -20 1300 {}
N -40 1140 -40 1300 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 1140 0 0 {name=M4 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {twice the nmos for equal edges} 320 1095 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 1300 0 0 {name=M3 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {drives one nor input} 320 1340 0 0 0.15 0.15 {}
N 300 880 300 1110 {}
N 310 880 310 1140 {}
N 300 1140 310 1140 {}
N 300 1170 300 1270 {}
N 300 1330 300 1500 {}
N 310 1300 310 1500 {}
N 300 1300 310 1300 {}
N 240 1140 260 1140 {}
N 240 1300 260 1300 {}
N 240 1140 240 1300 {}
N -160 1220 -40 1220 {}
N 20 1220 240 1220 {}
N 200 60 200 1220 {}
N 200 60 340 60 {}
N 200 420 340 420 {}
C {lab_wire.sym} 190 1220 0 0 {name=l1 sig_type=std_logic lab=clk_n}
N 300 1220 480 1220 {}
N 480 1220 480 2200 {}
N 480 1840 620 1840 {}
N 480 2200 620 2200 {}
C {lab_wire.sym} 470 1220 0 0 {name=l2 sig_type=std_logic lab=clk_buffer}
T {input buffer} -60 760 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 60 0 0 {name=M8 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stack of three, so four times the nmos} 400 15 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 160 0 0 {name=M9 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stack of three, so four times the nmos} 400 115 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 260 0 0 {name=M10 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stack of three, so four times the nmos} 400 215 0 0 0.15 0.15 {}
N 380 0 380 30 {}
N 390 0 390 260 {}
N 380 60 390 60 {}
N 380 160 390 160 {}
N 380 260 390 260 {}
N 380 90 380 130 {}
C {lab_pin.sym} 380 110 0 0 {name=l3 sig_type=std_logic lab=sample_stack1}
N 380 190 380 230 {}
C {lab_pin.sym} 380 210 0 0 {name=l4 sig_type=std_logic lab=sample_stack2}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 420 0 0 {name=M5 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pulls down at once when clk falls} 400 460 0 0 0.15 0.15 {}
N 380 450 380 620 {}
N 390 420 390 620 {}
N 380 420 390 420 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 610 420 0 0 {name=M6 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {holds p1 off while p2 is on} 650 460 0 0 0.15 0.15 {}
N 630 450 630 620 {}
N 640 420 640 620 {}
N 630 420 640 420 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 910 420 0 0 {name=M7 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {holds p1 off while p2b is on} 950 460 0 0 0.15 0.15 {}
N 930 450 930 620 {}
N 940 420 940 620 {}
N 930 420 940 420 {}
N 380 290 380 390 {}
N 380 340 930 340 {}
N 630 340 630 390 {}
N 930 340 930 390 {}
N 320 160 340 160 {}
C {lab_pin.sym} 320 160 0 0 {name=l5 sig_type=std_logic lab=p2}
N 320 260 340 260 {}
C {lab_pin.sym} 320 260 0 0 {name=l6 sig_type=std_logic lab=p2b_sense}
N 570 420 590 420 {}
C {lab_pin.sym} 570 420 0 0 {name=l7 sig_type=std_logic lab=p2}
N 870 420 890 420 {}
C {lab_pin.sym} 870 420 0 0 {name=l8 sig_type=std_logic lab=p2b_sense}
T {sampling phase gate} 220 -130 0 0 0.25 0.25 {}
T {p2 and the inverted p2b are both sensed at the outputs, so p1 waits for the slower of the two} 220 -100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1170 260 0 0 {name=M12 w=0.6u l=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {long channel sets the gap} 1210 215 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1170 420 0 0 {name=M11 w=0.3u l=1.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {long channel sets the gap, 0.83 ns at ff_cold} 1210 460 0 0 0.15 0.15 {}
N 1190 0 1190 230 {}
N 1200 0 1200 260 {}
N 1190 260 1200 260 {}
N 1190 290 1190 390 {}
N 1190 450 1190 620 {}
N 1200 420 1200 620 {}
N 1190 420 1200 420 {}
N 1130 260 1150 260 {}
N 1130 420 1150 420 {}
N 1130 260 1130 420 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 260 0 0 {name=M14 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {squares the slow edge} 1500 215 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 420 0 0 {name=M13 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {squares the slow edge} 1500 460 0 0 0.15 0.15 {}
N 1480 0 1480 230 {}
N 1490 0 1490 260 {}
N 1480 260 1490 260 {}
N 1480 290 1480 390 {}
N 1480 450 1480 620 {}
N 1490 420 1490 620 {}
N 1480 420 1490 420 {}
N 1420 260 1440 260 {}
N 1420 420 1440 420 {}
N 1420 260 1420 420 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1670 260 0 0 {name=M16 w=0.6u l=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {long channel sets the gap} 1710 215 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1670 420 0 0 {name=M15 w=0.3u l=1.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {long channel sets the gap} 1710 460 0 0 0.15 0.15 {}
N 1690 0 1690 230 {}
N 1700 0 1700 260 {}
N 1690 260 1700 260 {}
N 1690 290 1690 390 {}
N 1690 450 1690 620 {}
N 1700 420 1700 620 {}
N 1690 420 1700 420 {}
N 1630 260 1650 260 {}
N 1630 420 1650 420 {}
N 1630 260 1630 420 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 260 0 0 {name=M18 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {squares the slow edge, drives a driver} 1920 215 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 420 0 0 {name=M17 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {squares the slow edge, drives a driver} 1920 460 0 0 0.15 0.15 {}
N 1900 0 1900 230 {}
N 1910 0 1910 260 {}
N 1900 260 1910 260 {}
N 1900 290 1900 390 {}
N 1900 450 1900 620 {}
N 1910 420 1910 620 {}
N 1900 420 1910 420 {}
N 1840 260 1860 260 {}
N 1840 420 1860 420 {}
N 1840 260 1840 420 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2140 260 0 0 {name=M22 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives a driver} 2180 215 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2140 420 0 0 {name=M21 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {drives a driver} 2180 460 0 0 0.15 0.15 {}
N 2160 0 2160 230 {}
N 2170 0 2170 260 {}
N 2160 260 2170 260 {}
N 2160 290 2160 390 {}
N 2160 450 2160 620 {}
N 2170 420 2170 620 {}
N 2160 420 2170 420 {}
N 2100 260 2120 260 {}
N 2100 420 2120 420 {}
N 2100 260 2100 420 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2360 260 0 0 {name=M24 w=6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {one gate and its dummy, about 70 fF, 0.09 to 0.19 ns edges at tt} 2400 215 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2360 420 0 0 {name=M23 w=3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {one gate and its dummy, about 70 fF, 0.09 to 0.19 ns edges at tt} 2400 460 0 0 0.15 0.15 {}
N 2380 0 2380 230 {}
N 2390 0 2390 260 {}
N 2380 260 2390 260 {}
N 2380 290 2380 390 {}
N 2380 450 2380 620 {}
N 2390 420 2390 620 {}
N 2380 420 2390 420 {}
N 2320 260 2340 260 {}
N 2320 420 2340 420 {}
N 2320 260 2320 420 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 260 0 0 {name=M26 w=0.6u l=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {long channel sets the lead} 2740 215 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 420 0 0 {name=M25 w=0.3u l=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {long channel sets the lead, 0.5 ns at ff_cold} 2740 460 0 0 0.15 0.15 {}
N 2720 0 2720 230 {}
N 2730 0 2730 260 {}
N 2720 260 2730 260 {}
N 2720 290 2720 390 {}
N 2720 450 2720 620 {}
N 2730 420 2730 620 {}
N 2720 420 2730 420 {}
N 2660 260 2680 260 {}
N 2660 420 2680 420 {}
N 2660 260 2660 420 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3090 260 0 0 {name=M28 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {squares the slow edge} 3130 215 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3090 420 0 0 {name=M27 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {squares the slow edge} 3130 460 0 0 0.15 0.15 {}
N 3110 0 3110 230 {}
N 3120 0 3120 260 {}
N 3110 260 3120 260 {}
N 3110 290 3110 390 {}
N 3110 450 3110 620 {}
N 3120 420 3120 620 {}
N 3110 420 3120 420 {}
N 3050 260 3070 260 {}
N 3050 420 3070 420 {}
N 3050 260 3050 420 {}
N 930 340 1130 340 {}
C {lab_wire.sym} 1120 340 0 0 {name=l9 sig_type=std_logic lab=sample_gate}
N 1190 340 1420 340 {}
C {lab_wire.sym} 1410 340 0 0 {name=l10 sig_type=std_logic lab=sample_delay1}
N 1480 340 1630 340 {}
C {lab_wire.sym} 1620 340 0 0 {name=l11 sig_type=std_logic lab=sample_delay2}
N 1690 340 1840 340 {}
C {lab_wire.sym} 1830 340 0 0 {name=l12 sig_type=std_logic lab=sample_delay3}
N 1900 340 2100 340 {}
C {lab_wire.sym} 2090 340 0 0 {name=l13 sig_type=std_logic lab=sample_ready}
N 2160 340 2320 340 {}
C {lab_wire.sym} 2310 340 0 0 {name=l14 sig_type=std_logic lab=sample_ready_n}
N 2380 340 2660 340 {}
N 2720 340 3050 340 {}
T {sampling delay chain} 1110 -130 0 0 0.25 0.25 {}
T {early phase drivers} 2080 -130 0 0 0.25 0.25 {}
T {bottom-plate lead} 2640 -130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2140 1140 0 0 {name=M20 w=6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {one gate and its dummy, about 70 fF, 0.09 to 0.19 ns edges at tt} 2180 1095 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2140 1300 0 0 {name=M19 w=3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {one gate and its dummy, about 70 fF, 0.09 to 0.19 ns edges at tt} 2180 1340 0 0 0.15 0.15 {}
N 2160 880 2160 1110 {}
N 2170 880 2170 1140 {}
N 2160 1140 2170 1140 {}
N 2160 1170 2160 1270 {}
N 2160 1330 2160 1500 {}
N 2170 1300 2170 1500 {}
N 2160 1300 2170 1300 {}
N 2100 1140 2120 1140 {}
N 2100 1300 2120 1300 {}
N 2100 1140 2100 1300 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 1140 0 0 {name=M30 w=0.6u l=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {long channel sets the lead} 2740 1095 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 1300 0 0 {name=M29 w=0.3u l=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {long channel sets the lead} 2740 1340 0 0 0.15 0.15 {}
N 2720 880 2720 1110 {}
N 2730 880 2730 1140 {}
N 2720 1140 2730 1140 {}
N 2720 1170 2720 1270 {}
N 2720 1330 2720 1500 {}
N 2730 1300 2730 1500 {}
N 2720 1300 2730 1300 {}
N 2660 1140 2680 1140 {}
N 2660 1300 2680 1300 {}
N 2660 1140 2660 1300 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3090 1140 0 0 {name=M32 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {squares the slow edge} 3130 1095 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3090 1300 0 0 {name=M31 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {squares the slow edge} 3130 1340 0 0 0.15 0.15 {}
N 3110 880 3110 1110 {}
N 3120 880 3120 1140 {}
N 3110 1140 3120 1140 {}
N 3110 1170 3110 1270 {}
N 3110 1330 3110 1500 {}
N 3120 1300 3120 1500 {}
N 3110 1300 3120 1300 {}
N 3050 1140 3070 1140 {}
N 3050 1300 3070 1300 {}
N 3050 1140 3050 1300 {}
N 2100 420 2100 1140 {}
N 2160 1220 2660 1220 {}
N 2720 1220 3050 1220 {}
C {lab_wire.sym} 2950 340 0 0 {name=l15 sig_type=std_logic lab=early_n}
N 2960 340 2960 730 {}
N 2960 730 3570 730 {}
C {lab_wire.sym} 2980 1220 0 0 {name=l16 sig_type=std_logic lab=early_bar_n}
N 2990 1220 2990 690 {}
N 2990 690 3590 690 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3390 160 0 0 {name=M35 w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stack of two, so three times the nmos} 3430 115 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3390 260 0 0 {name=M36 w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stack of two, so three times the nmos} 3430 215 0 0 0.15 0.15 {}
N 3410 0 3410 130 {}
N 3420 0 3420 260 {}
N 3410 160 3420 160 {}
N 3410 260 3420 260 {}
N 3410 190 3410 230 {}
C {lab_pin.sym} 3410 210 0 0 {name=l17 sig_type=std_logic lab=p1_stack}
C {sg13g2_pr/sg13_lv_nmos.sym} 3390 420 0 0 {name=M33 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {nor pull-down, drives a driver} 3430 460 0 0 0.15 0.15 {}
N 3410 450 3410 620 {}
N 3420 420 3420 620 {}
N 3410 420 3420 420 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3630 420 0 0 {name=M34 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {nor pull-down, drives a driver} 3670 460 0 0 0.15 0.15 {}
N 3650 450 3650 620 {}
N 3660 420 3660 620 {}
N 3650 420 3660 420 {}
N 3410 290 3410 390 {}
N 3410 340 3650 340 {}
N 3650 340 3650 390 {}
N 3110 340 3270 340 {}
C {lab_wire.sym} 3260 340 0 0 {name=l18 sig_type=std_logic lab=early_delay}
N 3270 160 3370 160 {}
N 3270 420 3370 420 {}
N 3270 160 3270 420 {}
N 3310 260 3310 690 {}
N 3310 260 3370 260 {}
N 3590 420 3590 690 {}
N 3590 420 3610 420 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3390 1140 0 0 {name=M42 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {nand pull-up, drives a driver} 3430 1095 0 0 0.15 0.15 {}
N 3410 880 3410 1110 {}
N 3420 880 3420 1140 {}
N 3410 1140 3420 1140 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3630 1140 0 0 {name=M41 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {nand pull-up, drives a driver} 3670 1095 0 0 0.15 0.15 {}
N 3650 880 3650 1110 {}
N 3660 880 3660 1140 {}
N 3650 1140 3660 1140 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3390 1300 0 0 {name=M40 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stack of two, so twice the inverter nmos} 3430 1340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3390 1400 0 0 {name=M39 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stack of two, so twice the inverter nmos} 3430 1440 0 0 0.15 0.15 {}
N 3410 1430 3410 1500 {}
N 3420 1300 3420 1500 {}
N 3410 1300 3420 1300 {}
N 3410 1400 3420 1400 {}
N 3410 1330 3410 1370 {}
C {lab_pin.sym} 3410 1350 0 0 {name=l19 sig_type=std_logic lab=p1b_stack}
N 3410 1170 3410 1270 {}
N 3410 1220 3650 1220 {}
N 3650 1170 3650 1220 {}
N 3110 1220 3350 1220 {}
C {lab_wire.sym} 3280 1220 0 0 {name=l20 sig_type=std_logic lab=early_bar_delay}
N 3350 1140 3370 1140 {}
N 3350 1300 3370 1300 {}
N 3350 1140 3350 1300 {}
N 3290 730 3290 1400 {}
N 3290 1400 3370 1400 {}
N 3570 730 3570 1140 {}
N 3570 1140 3610 1140 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 260 0 0 {name=M38 w=6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {five gates, about 215 fF, 0.21 to 0.30 ns edges at tt} 3940 215 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 420 0 0 {name=M37 w=3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {five gates, about 215 fF, 0.21 to 0.30 ns edges at tt} 3940 460 0 0 0.15 0.15 {}
N 3920 0 3920 230 {}
N 3930 0 3930 260 {}
N 3920 260 3930 260 {}
N 3920 290 3920 390 {}
N 3920 450 3920 620 {}
N 3930 420 3930 620 {}
N 3920 420 3930 420 {}
N 3860 260 3880 260 {}
N 3860 420 3880 420 {}
N 3860 260 3860 420 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 1140 0 0 {name=M44 w=6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {five gates, about 215 fF, 0.21 to 0.30 ns edges at tt} 3940 1095 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 1300 0 0 {name=M43 w=3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {five gates, about 215 fF, 0.21 to 0.30 ns edges at tt} 3940 1340 0 0 0.15 0.15 {}
N 3920 880 3920 1110 {}
N 3930 880 3930 1140 {}
N 3920 1140 3930 1140 {}
N 3920 1170 3920 1270 {}
N 3920 1330 3920 1500 {}
N 3930 1300 3930 1500 {}
N 3920 1300 3930 1300 {}
N 3860 1140 3880 1140 {}
N 3860 1300 3880 1300 {}
N 3860 1140 3860 1300 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4260 1140 0 0 {name=M46 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {feedback sense, light load on p1b} 4300 1095 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4260 1300 0 0 {name=M45 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {feedback sense, light load on p1b} 4300 1340 0 0 0.15 0.15 {}
N 4280 880 4280 1110 {}
N 4290 880 4290 1140 {}
N 4280 1140 4290 1140 {}
N 4280 1170 4280 1270 {}
N 4280 1330 4280 1500 {}
N 4290 1300 4290 1500 {}
N 4280 1300 4290 1300 {}
N 4220 1140 4240 1140 {}
N 4220 1300 4240 1300 {}
N 4220 1140 4220 1300 {}
N 3650 340 3860 340 {}
C {lab_wire.sym} 3850 340 0 0 {name=l21 sig_type=std_logic lab=p1_drive}
N 3650 1220 3860 1220 {}
C {lab_wire.sym} 3850 1220 0 0 {name=l22 sig_type=std_logic lab=p1b_drive}
N 3920 1220 4220 1220 {}
N 4280 1220 4420 1220 {}
C {lab_pin.sym} 4420 1220 0 1 {name=l23 sig_type=std_logic lab=p1b_sense}
T {sampling phase drivers} 3270 -130 0 0 0.25 0.25 {}
T {each gate needs both p1e off and p1eb off before it lets its phase turn off} 3270 -100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1840 0 0 {name=M50 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stack of three, so four times the nmos} 680 1795 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1940 0 0 {name=M51 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stack of three, so four times the nmos} 680 1895 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 2040 0 0 {name=M52 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stack of three, so four times the nmos} 680 1995 0 0 0.15 0.15 {}
N 660 1780 660 1810 {}
N 670 1780 670 2040 {}
N 660 1840 670 1840 {}
N 660 1940 670 1940 {}
N 660 2040 670 2040 {}
N 660 1870 660 1910 {}
C {lab_pin.sym} 660 1890 0 0 {name=l24 sig_type=std_logic lab=hold_stack1}
N 660 1970 660 2010 {}
C {lab_pin.sym} 660 1990 0 0 {name=l25 sig_type=std_logic lab=hold_stack2}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 2200 0 0 {name=M47 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pulls down at once when clk rises} 680 2240 0 0 0.15 0.15 {}
N 660 2230 660 2400 {}
N 670 2200 670 2400 {}
N 660 2200 670 2200 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 890 2200 0 0 {name=M48 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {holds p2 off while p1 is on} 930 2240 0 0 0.15 0.15 {}
N 910 2230 910 2400 {}
N 920 2200 920 2400 {}
N 910 2200 920 2200 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1190 2200 0 0 {name=M49 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {holds p2 off while p1b is on} 1230 2240 0 0 0.15 0.15 {}
N 1210 2230 1210 2400 {}
N 1220 2200 1220 2400 {}
N 1210 2200 1220 2200 {}
N 660 2070 660 2170 {}
N 660 2120 1210 2120 {}
N 910 2120 910 2170 {}
N 1210 2120 1210 2170 {}
N 600 1940 620 1940 {}
C {lab_pin.sym} 600 1940 0 0 {name=l26 sig_type=std_logic lab=p1}
N 600 2040 620 2040 {}
C {lab_pin.sym} 600 2040 0 0 {name=l27 sig_type=std_logic lab=p1b_sense}
N 850 2200 870 2200 {}
C {lab_pin.sym} 850 2200 0 0 {name=l28 sig_type=std_logic lab=p1}
N 1150 2200 1170 2200 {}
C {lab_pin.sym} 1150 2200 0 0 {name=l29 sig_type=std_logic lab=p1b_sense}
T {hold phase gate} 500 1650 0 0 0.25 0.25 {}
T {the feedback is taken at p1 and p1b after the whole delay chain, because a tap ahead of the chain
lets p2 turn on before p1 is off} 500 1680 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1450 2040 0 0 {name=M54 w=0.6u l=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {long channel sets the gap} 1490 1995 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1450 2200 0 0 {name=M53 w=0.3u l=1.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {long channel sets the gap} 1490 2240 0 0 0.15 0.15 {}
N 1470 1780 1470 2010 {}
N 1480 1780 1480 2040 {}
N 1470 2040 1480 2040 {}
N 1470 2070 1470 2170 {}
N 1470 2230 1470 2400 {}
N 1480 2200 1480 2400 {}
N 1470 2200 1480 2200 {}
N 1410 2040 1430 2040 {}
N 1410 2200 1430 2200 {}
N 1410 2040 1410 2200 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 2040 0 0 {name=M56 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {squares the slow edge} 1700 1995 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 2200 0 0 {name=M55 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {squares the slow edge} 1700 2240 0 0 0.15 0.15 {}
N 1680 1780 1680 2010 {}
N 1690 1780 1690 2040 {}
N 1680 2040 1690 2040 {}
N 1680 2070 1680 2170 {}
N 1680 2230 1680 2400 {}
N 1690 2200 1690 2400 {}
N 1680 2200 1690 2200 {}
N 1620 2040 1640 2040 {}
N 1620 2200 1640 2200 {}
N 1620 2040 1620 2200 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1860 2040 0 0 {name=M58 w=0.6u l=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {long channel sets the gap} 1900 1995 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 2200 0 0 {name=M57 w=0.3u l=1.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {long channel sets the gap} 1900 2240 0 0 0.15 0.15 {}
N 1880 1780 1880 2010 {}
N 1890 1780 1890 2040 {}
N 1880 2040 1890 2040 {}
N 1880 2070 1880 2170 {}
N 1880 2230 1880 2400 {}
N 1890 2200 1890 2400 {}
N 1880 2200 1890 2200 {}
N 1820 2040 1840 2040 {}
N 1820 2200 1840 2200 {}
N 1820 2040 1820 2200 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2070 2040 0 0 {name=M60 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {squares the slow edge, drives a driver} 2110 1995 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2070 2200 0 0 {name=M59 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {squares the slow edge, drives a driver} 2110 2240 0 0 0.15 0.15 {}
N 2090 1780 2090 2010 {}
N 2100 1780 2100 2040 {}
N 2090 2040 2100 2040 {}
N 2090 2070 2090 2170 {}
N 2090 2230 2090 2400 {}
N 2100 2200 2100 2400 {}
N 2090 2200 2100 2200 {}
N 2030 2040 2050 2040 {}
N 2030 2200 2050 2200 {}
N 2030 2040 2030 2200 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2330 2040 0 0 {name=M64 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives a driver} 2370 1995 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2330 2200 0 0 {name=M63 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {drives a driver} 2370 2240 0 0 0.15 0.15 {}
N 2350 1780 2350 2010 {}
N 2360 1780 2360 2040 {}
N 2350 2040 2360 2040 {}
N 2350 2070 2350 2170 {}
N 2350 2230 2350 2400 {}
N 2360 2200 2360 2400 {}
N 2350 2200 2360 2200 {}
N 2290 2040 2310 2040 {}
N 2290 2200 2310 2200 {}
N 2290 2040 2290 2200 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2540 2040 0 0 {name=M66 w=6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {three gates, about 135 fF, 0.13 to 0.23 ns edges at tt} 2580 1995 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2540 2200 0 0 {name=M65 w=3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {three gates, about 135 fF, 0.13 to 0.23 ns edges at tt} 2580 2240 0 0 0.15 0.15 {}
N 2560 1780 2560 2010 {}
N 2570 1780 2570 2040 {}
N 2560 2040 2570 2040 {}
N 2560 2070 2560 2170 {}
N 2560 2230 2560 2400 {}
N 2570 2200 2570 2400 {}
N 2560 2200 2570 2200 {}
N 2500 2040 2520 2040 {}
N 2500 2200 2520 2200 {}
N 2500 2040 2500 2200 {}
N 1210 2120 1410 2120 {}
C {lab_wire.sym} 1400 2120 0 0 {name=l30 sig_type=std_logic lab=hold_gate}
N 1470 2120 1620 2120 {}
C {lab_wire.sym} 1610 2120 0 0 {name=l31 sig_type=std_logic lab=hold_delay1}
N 1680 2120 1820 2120 {}
C {lab_wire.sym} 1810 2120 0 0 {name=l32 sig_type=std_logic lab=hold_delay2}
N 1880 2120 2030 2120 {}
C {lab_wire.sym} 2020 2120 0 0 {name=l33 sig_type=std_logic lab=hold_delay3}
N 2090 2120 2290 2120 {}
C {lab_wire.sym} 2280 2120 0 0 {name=l34 sig_type=std_logic lab=hold_ready}
N 2350 2120 2500 2120 {}
C {lab_wire.sym} 2490 2120 0 0 {name=l35 sig_type=std_logic lab=hold_ready_n}
T {hold delay chain} 1390 1650 0 0 0.25 0.25 {}
T {hold phase drivers} 2270 1650 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2330 2760 0 0 {name=M62 w=6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {three gates, about 135 fF, 0.13 to 0.23 ns edges at tt} 2370 2715 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2330 2920 0 0 {name=M61 w=3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {three gates, about 135 fF, 0.13 to 0.23 ns edges at tt} 2370 2960 0 0 0.15 0.15 {}
N 2350 2500 2350 2730 {}
N 2360 2500 2360 2760 {}
N 2350 2760 2360 2760 {}
N 2350 2790 2350 2890 {}
N 2350 2950 2350 3120 {}
N 2360 2920 2360 3120 {}
N 2350 2920 2360 2920 {}
N 2290 2760 2310 2760 {}
N 2290 2920 2310 2920 {}
N 2290 2760 2290 2920 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2690 2760 0 0 {name=M68 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {feedback sense, light load on p2b} 2730 2715 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2690 2920 0 0 {name=M67 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {feedback sense, light load on p2b} 2730 2960 0 0 0.15 0.15 {}
N 2710 2500 2710 2730 {}
N 2720 2500 2720 2760 {}
N 2710 2760 2720 2760 {}
N 2710 2790 2710 2890 {}
N 2710 2950 2710 3120 {}
N 2720 2920 2720 3120 {}
N 2710 2920 2720 2920 {}
N 2650 2760 2670 2760 {}
N 2650 2920 2670 2920 {}
N 2650 2760 2650 2920 {}
N 2290 2200 2290 2760 {}
N 2350 2840 2650 2840 {}
N 2710 2840 2850 2840 {}
C {lab_pin.sym} 2850 2840 0 1 {name=l36 sig_type=std_logic lab=p2b_sense}
N 2600 340 2600 -40 {}
N 2600 -40 4820 -40 {}
N 2600 1220 2600 1580 {}
N 2600 1580 4820 1580 {}
N 4160 1220 4160 820 {}
N 4160 820 4820 820 {}
N 2590 2840 2590 2440 {}
N 2590 2440 4820 2440 {}
C {lab_wire.sym} 2590 340 0 0 {name=l37 sig_type=std_logic lab=p1e}
C {lab_wire.sym} 2590 1220 0 0 {name=l38 sig_type=std_logic lab=p1eb}
C {lab_wire.sym} 4150 1220 0 0 {name=l39 sig_type=std_logic lab=p1b}
C {lab_wire.sym} 2580 2840 0 0 {name=l40 sig_type=std_logic lab=p2b}
N 3920 340 4820 340 {}
N 2560 2120 4820 2120 {}
N -160 0 3930 0 {}
N -160 620 3930 620 {}
N -160 880 310 880 {}
N -160 1500 310 1500 {}
C {lab_pin.sym} -160 880 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -160 1500 0 0 {name=l48 sig_type=std_logic lab=vss}
N 2040 880 4290 880 {}
N 2040 1500 4290 1500 {}
C {lab_pin.sym} 2040 880 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2040 1500 0 0 {name=l50 sig_type=std_logic lab=vss}
N 540 1780 2570 1780 {}
N 540 2400 2570 2400 {}
C {lab_pin.sym} 540 1780 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 2400 0 0 {name=l52 sig_type=std_logic lab=vss}
N 2230 2500 2720 2500 {}
N 2230 3120 2720 3120 {}
C {lab_pin.sym} 2230 2500 0 0 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2230 3120 0 0 {name=l54 sig_type=std_logic lab=vss}

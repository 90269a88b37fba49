v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -640 -80 0 1 {name=p0 lab=x}
C {iopin.sym} -640 120 0 1 {name=p1 lab=a}
C {iopin.sym} -640 440 0 1 {name=p2 lab=b}
C {iopin.sym} -640 600 0 1 {name=p3 lab=vss}
T {top plate (plus, topmetal1) on x, because the metal5 bottom plate carries the substrate parasitic
units are placed in two rows, s f f s over f s s f, so that cs and cf share one centroid} -60 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 w=12.86u l=12.86u m=1 model=cap_cmim spiceprefix=X}
N 0 -30 0 -80 {lab=x}
T {0.25 pF unit, cs} 15 36 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 560 0 0 0 {name=C2 w=12.86u l=12.86u m=1 model=cap_cmim spiceprefix=X}
N 560 -30 560 -80 {lab=x}
T {0.25 pF unit, cf} 575 36 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1120 0 0 0 {name=C3 w=12.86u l=12.86u m=1 model=cap_cmim spiceprefix=X}
N 1120 -30 1120 -80 {lab=x}
T {0.25 pF unit, cf} 1135 36 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1680 0 0 0 {name=C4 w=12.86u l=12.86u m=1 model=cap_cmim spiceprefix=X}
N 1680 -30 1680 -80 {lab=x}
T {0.25 pF unit, cs} 1695 36 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 320 0 0 {name=C5 w=12.86u l=12.86u m=1 model=cap_cmim spiceprefix=X}
N 0 290 0 240 {lab=x}
T {0.25 pF unit, cf} 15 356 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 560 320 0 0 {name=C6 w=12.86u l=12.86u m=1 model=cap_cmim spiceprefix=X}
N 560 290 560 240 {lab=x}
T {0.25 pF unit, cs} 575 356 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1120 320 0 0 {name=C7 w=12.86u l=12.86u m=1 model=cap_cmim spiceprefix=X}
N 1120 290 1120 240 {lab=x}
T {0.25 pF unit, cs} 1135 356 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1680 320 0 0 {name=C8 w=12.86u l=12.86u m=1 model=cap_cmim spiceprefix=X}
N 1680 290 1680 240 {lab=x}
T {0.25 pF unit, cf} 1695 356 0 0 0.2 0.2 {}
N -640 -80 -440 -80 {lab=x}
N -440 -80 0 -80 {lab=x}
N 0 -80 560 -80 {lab=x}
N 560 -80 1120 -80 {lab=x}
N 1120 -80 1680 -80 {lab=x}
N 1680 -80 1800 -80 {lab=x}
N 1800 -80 1800 240 {lab=x}
N 1800 240 1680 240 {lab=x}
N 1680 240 1120 240 {lab=x}
N 1120 240 560 240 {lab=x}
N 560 240 0 240 {lab=x}
N 0 30 0 120 {lab=a}
N 1680 30 1680 120 {lab=a}
N -640 120 -440 120 {lab=a}
N -440 120 0 120 {lab=a}
N 0 120 710 120 {lab=a}
N 710 120 1680 120 {lab=a}
N 560 30 560 80 {lab=b}
N 1120 30 1120 80 {lab=b}
N 1120 80 560 80 {lab=b}
N 560 80 150 80 {lab=b}
N 150 80 150 440 {lab=b}
N 0 350 0 440 {lab=b}
N 1680 350 1680 440 {lab=b}
N -640 440 -440 440 {lab=b}
N -440 440 0 440 {lab=b}
N 0 440 150 440 {lab=b}
N 150 440 1680 440 {lab=b}
N 560 350 560 400 {lab=a}
N 1120 350 1120 400 {lab=a}
N 560 400 710 400 {lab=a}
N 710 400 1120 400 {lab=a}
N 710 120 710 400 {lab=a}

# the gate that releases x: a quarter of the plain gate's nmos, the same pmos
set CELL tgate_x
set NMOS {6 0.35 1 {a b} {viasrc -40 viadrn +40}}
set PMOS {5.5 0.13 8 {a b a b a b a b a} {viasrc -40 viadrn +40}}
set PORTS {a b on onb vdd vss}
source [file join [file dirname [info script]] tgate.tcl]

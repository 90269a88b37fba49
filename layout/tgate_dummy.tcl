# both devices with source and drain on a
set CELL tgate_dummy
set NMOS {0.75 0.35 1 {a a} {}}
set PMOS {4.5 0.13 4 {a a a a a} {}}
set PORTS {a on onb vdd vss}
source [file join [file dirname [info script]] tgate.tcl]

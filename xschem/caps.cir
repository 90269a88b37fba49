.subckt caps x a b vss
* top plate (plus, topmetal1) on x, because the metal5 bottom plate carries the substrate parasitic
* units are placed in two rows, s f f s over f s s f, so that cs and cf share one centroid
XC1 x a cap_cmim w=12.86u l=12.86u m=1 ; 0.25 pF unit, cs
XC2 x b cap_cmim w=12.86u l=12.86u m=1 ; 0.25 pF unit, cf
XC3 x b cap_cmim w=12.86u l=12.86u m=1 ; 0.25 pF unit, cf
XC4 x a cap_cmim w=12.86u l=12.86u m=1 ; 0.25 pF unit, cs
XC5 x b cap_cmim w=12.86u l=12.86u m=1 ; 0.25 pF unit, cf
XC6 x a cap_cmim w=12.86u l=12.86u m=1 ; 0.25 pF unit, cs
XC7 x a cap_cmim w=12.86u l=12.86u m=1 ; 0.25 pF unit, cs
XC8 x b cap_cmim w=12.86u l=12.86u m=1 ; 0.25 pF unit, cf

* wire loads
XCX x vss cparasitic c=5f ; top-plate straps and the route to the ota
XCA a vss cparasitic c=15f ; four bottom plates at about 3 fF each, and the route
XCB b vss cparasitic c=15f ; four bottom plates at about 3 fF each, and the route
.ends

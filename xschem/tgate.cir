.subckt tgate a b on onb vdd vss
* pins: on=in onb=in
* gate charge over a full swing at tt, a and b at vdd/2: on 41 fF, onb 41 fF
* over 0.35 to 0.85 V the on charge falls from 58 to 30 fF and the onb charge rises from 37 to 47 fF
XMN a on b vss sg13_lv_nmos w=24u l=0.35u ng=4 m=1 ; l=0.35u sits 0.12 V lower in vt than 0.13u (reverse short-channel effect), w for 400 ohm worst at ss_cold
XMP a onb b vdd sg13_lv_pmos w=44u l=0.13u ng=8 m=1 ; shortest l gives the most conductance per fF of gate near 0.65 V, where the nmos fades

* wire loads
XCA a vss cparasitic c=3f ; estimate
XCB b vss cparasitic c=3f ; estimate
.ends

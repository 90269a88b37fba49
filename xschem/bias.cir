.subckt bias vdd vss iref vbn vbp vbpc vbnc vcmi
* pins: iref=in vbn=out vbp=out vbpc=out vbnc=out vcmi=out

* reference and vbp
XMREF iref iref vss vss sg13_lv_nmos w=8u l=2u ng=1 ; 10 uA bench reference
XMSINK vbp iref vss vss sg13_lv_nmos w=14.5u l=2u ng=2 ; 20 uA, under two units because its vds is higher
XMDP vbp vbp vdd vdd sg13_lv_pmos w=88u l=1u ng=4 ; XM9 over 12

* vbn
XMSRCN vbn vbp vdd vdd sg13_lv_pmos w=88u l=1u ng=4 ; 20 uA
XMDN vbn vbn vss vss sg13_lv_nmos w=7.6u l=0.5u ng=1 ; XM0 over 10, trimmed for 200 uA

* nmos cascode bias
XMSRCC vbnc vbp vdd vdd sg13_lv_pmos w=44u l=1u ng=2 ; 10 uA
XMBNC vbnc vbnc vss vss sg13_lv_nmos w=1.9u l=1u ng=1 ; 1/9 of the XM6 density, XM8 margin 35 mV or more

* pmos cascode bias
XMSINKC vbpc iref vss vss sg13_lv_nmos w=8u l=2u ng=1 ; 10 uA
XMBPC vbpc vbpc vdd vdd sg13_lv_pmos w=1.5u l=0.35u ng=1 ; 1/11 of the XM4 density, XM10 margin 39 mV or more

* input common mode from replicas of XM1 and XM0
XMSRCM vcmi vbp vdd vdd sg13_lv_pmos w=88u l=1u ng=4 ; 20 uA
XMCM1 vcmi vcmi tailr vss sg13_lv_nmos w=1u l=0.5u ng=1 ; XM1 at 4 times its current density, sets the tail margin
XMCM0 tailr vbn vss vss sg13_lv_nmos w=12u l=0.5u ng=2 ; XM0 at 2/3 of its current density, held just below its knee

* wire loads
XC1 vbp vss cparasitic c=5f ; estimate
XC2 vcmi vss cparasitic c=5f ; estimate
.ends

.subckt bias vdd vss iref vbn vbp vbpc vbnc vcmi vbnb
* pins: iref=in vbn=out vbp=out vbpc=out vbnc=out vcmi=out vbnb=out

* reference and vbp
XMREF iref iref vss vss sg13_lv_nmos w=8u l=2u ng=1 ; 10 uA bench reference
XMSINK vbp iref vss vss sg13_lv_nmos w=14.5u l=2u ng=2 ; 20 uA, under two units because its vds is higher
XMDP vbp vbp vdd vdd sg13_lv_pmos w=88u l=1u ng=4 ; 20 uA at the XM9 density

* quiet pmos line
* the branches for vbn, vbnc and vcmi take their gate from this diode and not from vbp, because the folding nodes
* kick vbp at every hold start and it recovers over about 200 ns on the gates of XM9 and XM10
XMQUIETSINK vbp_quiet iref vss vss sg13_lv_nmos w=7.25u l=2u ng=1 ; 10 uA, half of XMSINK
XMQUIET vbp_quiet vbp_quiet vdd vdd sg13_lv_pmos w=44u l=1u ng=2 ; XMDP density

* vbn
XMSRCN vbn vbp_quiet vdd vdd sg13_lv_pmos w=88u l=1u ng=4 ; 20 uA
XMDN vbn vbn vss vss sg13_lv_nmos w=7.6u l=0.5u ng=1 ; XM0 over 5, about one finger of XM0

* nmos cascode bias
XMSRCC vbnc vbp_quiet vdd vdd sg13_lv_pmos w=176u l=1u ng=8 ; 40 uA, so that vbnc recovers from the output's kick early in the hold
XMBNC vbnc vbnc vss vss sg13_lv_nmos w=7u l=1.2u ng=2 ; 13 times the XM6 density, splits about 30 mV at ss_hot between XM6 and XM8

* sinks of xboostn
XMSRCNB vbnb vbp_quiet vdd vdd sg13_lv_pmos w=22u l=1u ng=1 ; 5 uA
XMBNB vbnb vbnb vss vss sg13_lv_nmos w=6u l=0.5u ng=1 ; one finger of the booster's sinks, low IC

* pmos cascode bias
XMSINKC vbpc iref vss vss sg13_lv_nmos w=8u l=2u ng=1 ; 10 uA
XMBPC vbpc vbpc vdd vdd sg13_lv_pmos w=2.7u l=0.5u ng=1 ; 10 times the XM4 density, splits about 25 mV at ss_hot between XM4 and XM10

* input common mode from replicas of XM1 and XM0
XMSRCM vcmi vbp_quiet vdd vdd sg13_lv_pmos w=88u l=1u ng=4 ; 20 uA
XMCM1 vcmi vcmi tailr vss sg13_lv_nmos w=1u l=0.25u ng=1 ; XM1 at 9 times its current density, sets the tail margin
XMCM0 tailr vbn vss vss sg13_lv_nmos w=12u l=0.5u ng=2 ; XM0 at 2/3 of its current density, held just below its knee

.ends

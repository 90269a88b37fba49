* ota_core open loop at an output level set by the parameter offset, for ota_dc, boost, margins and model
vsup vdd 0 {vdd}
iref vdd iref 10u
xdut vdd 0 inp inn out iref vcmi ota_core

* hold-phase load, 1 pF plus Cf (1 - beta)
XCL out 0 cap_cmim w=25.8u l=25.8u
XCF out 0 cap_cmim w=20u l=20u

* test signal on inp, dc servo on inn
* the servo holds the output level at dc and is open at the 2 Hz test frequency (time constant 1e9 s)
vin inp vcmi dc 0 ac {input_ac}
vlevel level 0 {vdd/2+offset}
eerror error 0 out level 10
rservo error slow 1e9
cservo slow 0 1
* the servo output is held inside the supply, because an unbounded servo can drive inn far below
* ground, where m2's gate current holds a false operating point with out near 0 V
bservo inn 0 v = max(0, min(v(vdd), v(vcmi) + v(slow)))

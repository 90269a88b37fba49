* offset: input-referred offset of ota_core in unity gain
vsup vdd 0 {vdd}
iref vdd iref 10u
xdut vdd 0 vcmi out out iref vcmi ota_core

* hold-phase load, 1 pF plus Cf (1 - beta)
XCL out 0 cap_cmim w=25.8u l=25.8u
XCF out 0 cap_cmim w=20u l=20u

.control
op
strcmp fresh $curplot const
if $fresh ne 0
  let offset = (v(out) - v(vcmi))*1000
  echo "vos_mv = $&offset"
else
  echo "offset: no operating point, no value printed"
end
.endc
.end

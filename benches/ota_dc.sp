* ota_dc: open-loop dc gain of ota_core across the output range
.param offset=0

.param input_ac=1
.include benches/ota_servo.spi

.control
let lowest = 1e9
let middle = 0
let found = 0
let k = 0
while k < 21
  let shift = -0.25 + 0.025*k
  alterparam offset = $&shift
  reset
  destroy all
  op
  strcmp fresh $curplot const
  if $fresh ne 0
    let error_mv = abs(v(out) - v(level))*1000
    if error_mv < 1
      let found = found + 1
    end
    if k eq 0 or k eq 20
      let m4 = (abs(@n.xdut.xota.xm4.nsg13_lv_pmos[vds]) - abs(@n.xdut.xota.xm4.nsg13_lv_pmos[vdss]))*1000
      let m6 = (abs(@n.xdut.xota.xm6.nsg13_lv_nmos[vds]) - abs(@n.xdut.xota.xm6.nsg13_lv_nmos[vdss]))*1000
      let m8 = (abs(@n.xdut.xota.xm8.nsg13_lv_nmos[vds]) - abs(@n.xdut.xota.xm8.nsg13_lv_nmos[vdss]))*1000
      let m10 = (abs(@n.xdut.xota.xm10.nsg13_lv_pmos[vds]) - abs(@n.xdut.xota.xm10.nsg13_lv_pmos[vdss]))*1000
      let bn1 = (abs(@n.xdut.xota.xboostn.xin1.nsg13_lv_pmos[vds]) - abs(@n.xdut.xota.xboostn.xin1.nsg13_lv_pmos[vdss]))*1000
      let bn2 = (abs(@n.xdut.xota.xboostn.xin2.nsg13_lv_pmos[vds]) - abs(@n.xdut.xota.xboostn.xin2.nsg13_lv_pmos[vdss]))*1000
      let bp1 = (abs(@n.xdut.xota.xboostp.xin1.nsg13_lv_nmos[vds]) - abs(@n.xdut.xota.xboostp.xin1.nsg13_lv_nmos[vdss]))*1000
      let bp2 = (abs(@n.xdut.xota.xboostp.xin2.nsg13_lv_nmos[vds]) - abs(@n.xdut.xota.xboostp.xin2.nsg13_lv_nmos[vdss]))*1000
      if k eq 0
        set end = lo
      else
        set end = hi
      end
      echo "margin_m4_{$end}_mv = $&m4"
      echo "margin_m6_{$end}_mv = $&m6"
      echo "margin_m8_{$end}_mv = $&m8"
      echo "margin_m10_{$end}_mv = $&m10"
      echo "margin_boostn_in1_{$end}_mv = $&bn1"
      echo "margin_boostn_in2_{$end}_mv = $&bn2"
      echo "margin_boostp_in1_{$end}_mv = $&bp1"
      echo "margin_boostp_in2_{$end}_mv = $&bp2"
    end
  end
  destroy all
  ac lin 1 2 2
  strcmp fresh $curplot const
  if $fresh ne 0
    let gain = db(v(out)/(v(inp) - v(inn)))
    let found = found + 1
    if gain < lowest
      let lowest = gain
    end
    if k eq 10
      let middle = gain
    end
  end
  let k = k + 1
end
if found eq 42
  echo "gain_min_db = $&lowest"
  echo "gain_mid_db = $&middle"
else
  echo "ota_dc: $&found of 42 operating points and gains measured, no gain printed"
end
.endc
.end

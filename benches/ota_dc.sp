* ota_dc: open-loop dc gain of ota_core across the output range (its saturation margins: margins.py)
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

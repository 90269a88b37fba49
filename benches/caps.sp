* caps: ratio of cf to cs and the parasitic on x, every plate at vdd/2, x driven and a, b held
Vx x 0 dc {vdd/2} ac 1
Va a 0 dc {vdd/2} ac 0
Vb b 0 dc {vdd/2} ac 0
X1 x a b 0 caps

.control
ac lin 1 1meg 1meg
let omega = 2*pi*1e6
let cs = abs(imag(i(Va)))/omega
let cf = abs(imag(i(Vb)))/omega
let total = abs(imag(i(Vx)))/omega
if cs < 1e-13 or cf < 1e-13 or total < cs + cf
  echo caps: no capacitance from x to a or b
  quit 1
end
let cs_pf = cs*1e12
let cf_pf = cf*1e12
let ratio_err_pct = abs(cf/cs - 1)*100
let x_parasitic_ff = (total - cs - cf)*1e15
echo cs_pf = $&cs_pf
echo cf_pf = $&cf_pf
echo ratio_err_pct = $&ratio_err_pct
echo x_parasitic_ff = $&x_parasitic_ff
.endc
.end

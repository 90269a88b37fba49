tgate on-resistance across the signal range
Vdd vdd 0 {vdd}
Von on 0 {vdd}
Vonb onb 0 0

* 10 mV across the switch, centred on the swept level
Vlevel middle 0 0.6
Vupper top middle 5m
Vlower middle bottom 5m
Ra top a 100
Rb b bottom 100
X1 a b on onb vdd 0 tgate

.control
dc Vlevel 0.3 0.9 5m
let vsup = v(vdd)[0]
let level = (v(a) + v(b)) / 2
let ron = (v(a) - v(b)) / abs(i(Vupper))

* hold range vdd/2 +- 0.25 V, sampling range vdd/2 +- 0.15 V
let hold = (level ge vsup/2 - 0.25) * (level le vsup/2 + 0.25)
let sample = (level ge vsup/2 - 0.15) * (level le vsup/2 + 0.15)
if mean(hold) * length(hold) < 20 or mean(sample) * length(sample) < 10
  echo too few points in the hold or sampling range
  quit 1
end
let ron_max_ohm = vecmax(ron * hold)
let ron_sample_max_ohm = vecmax(ron * sample)
let gmax = vecmax(sample / ron)
let ron_sample_spread_pct = (ron_sample_max_ohm * gmax - 1) * 100
let tau_sample_ns = ron_sample_max_ohm * 2e-12 * 1e9
echo ron_max_ohm = $&ron_max_ohm
echo ron_sample_max_ohm = $&ron_sample_max_ohm
echo ron_sample_spread_pct = $&ron_sample_spread_pct
echo tau_sample_ns = $&tau_sample_ns

* spot levels
foreach millivolts 300 400 500 600 700 800 900
  let k = ($millivolts - 300) / 5
  let spot = ron[k]
  echo ron_{$millivolts}mv_ohm = $&spot
end
.endc
.end

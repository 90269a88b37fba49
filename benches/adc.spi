* the adc's common-mode reference and its switched sampling capacitor, for the stage benches

* vcm from an ideal vdd/2 through its source resistance, 10 pF at the port
.param rvcm=100
vcm_source vcm_ideal 0 {vdd/2}
rvcm vcm_ideal vcm {rvcm}
cvcm vcm 0 10p

* the adc tracks out through a transmission gate onto 1 pF and holds its last sample while track is low
.subckt adc_load out track trackb vdd vss
xtrack out sample track trackb vdd vss tgate
xsample sample vss cap_cmim w=25.8u l=25.8u
.ends adc_load

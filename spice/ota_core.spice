.subckt ota_core vdd vss inp inn out iref vcmi
xbias vdd vss iref vbn vbp vbpc vbnc vcmi bias
xota vdd vss inp inn out vbn vbp vbpc vbnc ota
.ends

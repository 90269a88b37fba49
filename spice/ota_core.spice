.subckt ota_core vdd vss inp inn out iref vcmi
xbias vdd vss iref vbn vbp vbpc vbnc vcmi vbnb bias
xota vdd vss inp inn out vbn vbp vbpc vbnc vbnb ota
.ends

* ------------------------------------------------------------------------------
* moobia.spice: amplifier top level, connections only
* ------------------------------------------------------------------------------

.subckt moobia vdd vss inp inn out ibias
xnet  vdd vss inp inn sum_p sum_n out shifted vref vrefc ipr ipr  input_network
xota  vdd vss sum_p sum_n out shifted vbp vbpc vbn vbnc  ota
xbias vdd vss ibias vbp vbpc vbn vbnc ipr                bias_mirror
xref  vdd vss vbn vref vrefc                             reference
.ends moobia

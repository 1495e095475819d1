* {{ name }}_bias, rendered by classquare from {{ sizing_file }}
* Bench stand-in for the bias cell: the BIASN diode, 1/8 um as in the squarer and the memory cell, fed by an ideal current.
.subckt {{ name }}_bias VDD VSS BIASN
Xbn BIASN BIASN VSS VSS {{ nmos }} w={{ biasn_w }} l={{ biasn_l }}
Ibiasn VDD BIASN {{ bias.iamp_ua }}u
.ends {{ name }}_bias

* memory_bias, rendered by classquare from {{ sizing_file }}
* Bench stand-in for the bias cell: a diode for each bias line, the size of the device that it feeds, fed by an ideal current.
.param vout_memory={{ bias.vout }}
.subckt memory_bias VDD VSS BIASN BIASP REFN REFP
X{{ d.mal.name }} BIASP BIASP VDD VDD {{ pmos }} w={{ d.mal.w }} l={{ d.mal.l }}
X{{ d.mrl.name }} BIASN BIASN VSS VSS {{ nmos }} w={{ d.mrl.w }} l={{ d.mrl.l }}
X{{ d.mrp.name }} REFP REFP VDD VDD {{ pmos }} w={{ d.mrp.w }} l={{ d.mrp.l }}
X{{ d.mrn.name }} REFN REFN VSS VSS {{ nmos }} w={{ d.mrn.w }} l={{ d.mrn.l }}
Ibiasp BIASP VSS {{ bias.iamp_ua }}u
Ibiasn VDD BIASN {{ bias.iamp_ua }}u
Irefp REFP VSS {{ bias.iref_p_ua }}u
Irefn VDD REFN {{ bias.iref_n_ua }}u
.ends memory_bias

* {{ name }}_bias, rendered by classquare from {{ sizing_file }}
* Bench stand-in for the bias cell: diodes of the fed devices' size, fed by ideal currents, and VREF a VSG of mhs
* under a held voltage that does not follow VDD.
.param vload_squarer={{ bias.vload }}
.subckt {{ name }}_bias VDD VSS BIASQ BIASN VREF
X{{ d.mb.name }} BIASQ BIASQ VDD VDD {{ pmos }} w={{ d.mb.w }} l={{ d.mb.l }}
X{{ d.ml.name }} BIASN BIASN VSS VSS {{ nmos }} w={{ d.ml.w }} l={{ d.ml.l }}
X{{ d.mhs.name }} VREF VREF hold VDD {{ pmos }} w={{ d.mhs.w }} l={{ d.mhs.l }}
Ibiasq BIASQ VSS {{ replica_ua }}u
Ibiasn VDD BIASN {{ bias.iamp_ua }}u
Ihold VREF VSS {{ bias.iamp_ua }}u
Vhold hold VSS {{ bias.vhold }}
* k, r3 and the holder's current (uA) as node voltages, from which the bench gives io
Vk k VSS {{ k }}
Vr3 r3 VSS {{ r3 }}
Vihold ihold VSS {{ bias.iamp_ua }}
.ends {{ name }}_bias

* {{ name }}_sizing, rendered by classquare from {{ sizing_file }}
* Ideal bias for the sizing and study decks, never for a bench: diodes of the fed devices' size, fed by ideal
* currents, and VREF a VSG of mhs under a held voltage that does not follow VDD.
.subckt {{ name }}_sizing VDD VSS BIASQ BIASN VREF
X{{ d.mb.name }} BIASQ BIASQ VDD VDD {{ pmos }} w={{ d.mb.w }} l={{ d.mb.l }}
X{{ d.ml.name }} BIASN BIASN VSS VSS {{ nmos }} w={{ d.ml.w }} l={{ d.ml.l }}
X{{ d.mhs.name }} VREF VREF hold VDD {{ pmos }} w={{ d.mhs.w }} l={{ d.mhs.l }}
Ibiasq BIASQ VSS {{ replica_ua }}u
Ibiasn VDD BIASN {{ bias.iamp_ua }}u
Ihold VREF VSS {{ bias.iamp_ua }}u
Vhold hold VSS {{ bias.vhold }}
* No deck reads k, r3 and the holder's current here any more. They stay because without them the sweep moves by
* a few parts in 1e10, and the committed sizing was chosen with them.
Vk k VSS {{ k }}
Vr3 r3 VSS {{ r3 }}
Vihold ihold VSS {{ bias.iamp_ua }}
.ends {{ name }}_sizing

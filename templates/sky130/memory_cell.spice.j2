* memory_cell, rendered by classquare from {{ sizing_file }}
.subckt memory_cell IO VDD VSS PH1 PH2 BIASN BIASP REFN REFP
* memory transistor and its regulated cascode
X{{ d.mm.name }} d g VSS VSS {{ nmos }} w={{ d.mm.w }} l={{ d.mm.l }}
X{{ d.mc.name }} IO fb d VSS {{ nmos }} w={{ d.mc.w }} l={{ d.mc.l }}
X{{ d.ma.name }} fb d VSS VSS {{ nmos }} w={{ d.ma.w }} l={{ d.ma.l }}
X{{ d.mal.name }} fb BIASP VDD VDD {{ pmos }} w={{ d.mal.w }} l={{ d.mal.l }}

* sink reference beside the memory transistor
X{{ d.mrn.name }} d REFN VSS VSS {{ nmos }} w={{ d.mrn.w }} l={{ d.mrn.l }}

* source reference with its regulated cascode
X{{ d.mrp.name }} dp REFP VDD VDD {{ pmos }} w={{ d.mrp.w }} l={{ d.mrp.l }}
X{{ d.mrc.name }} IO fbp dp VDD {{ pmos }} w={{ d.mrc.w }} l={{ d.mrc.l }}
X{{ d.mra.name }} fbp dp VDD VDD {{ pmos }} w={{ d.mra.w }} l={{ d.mra.l }}
X{{ d.mrl.name }} fbp BIASN VSS VSS {{ nmos }} w={{ d.mrl.w }} l={{ d.mrl.l }}

* switch and dummy switch
X{{ d.s1.name }} IO PH1 g VSS {{ nmos }} w={{ d.s1.w }} l={{ d.s1.l }}
X{{ d.s2.name }} g PH2 x VSS {{ nmos }} w={{ d.s2.w }} l={{ d.s2.l }}

* holding capacitors, top plate first
X{{ c.c1.name }} g VSS {{ mim }} w={{ c.c1.w }} l={{ c.c1.l }}
X{{ c.c2.name }} x VSS {{ mim }} w={{ c.c2.w }} l={{ c.c2.l }}
.ends memory_cell

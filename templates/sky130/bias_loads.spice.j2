* bias_loads, rendered by classquare from {{ sizing_file }} and the sizing files of the cells that the lines feed
* The device that each line drives in the multiplier, its drain on an ammeter at a typical voltage, and what the
* bias bench judges the squarer's node against.
.param vload_bias={{ vload }}
* k, r3, the holder's current (uA), the node's floor and the VSD that mi and mhs need, as node voltages
vconst_k const_k 0 {{ k }}
vconst_r3 const_r3 0 {{ r3 }}
vconst_iamp const_iamp 0 {{ iamp }}
vconst_floor const_floor 0 {{ node_floor }}
vconst_mi const_mi 0 {{ mi_need }}
vconst_mhs const_mhs 0 {{ mhs_need }}
xload_biasn dbiasn biasn 0 0 {{ nmos }} w={{ loads.BIASN.w }} l={{ loads.BIASN.l }}
vload_biasn dbiasn 0 {{ load_vds }}
xload_biasp dbiasp biasp vdd vdd {{ pmos }} w={{ loads.BIASP.w }} l={{ loads.BIASP.l }}
vload_biasp dbiasp 0 {vdd - {{ load_vds }}}
xload_refn1 drefn1 refn1 0 0 {{ nmos }} w={{ loads.REFN.w }} l={{ loads.REFN.l }}
vload_refn1 drefn1 0 {{ load_vds }}
xload_refn2 drefn2 refn2 0 0 {{ nmos }} w={{ loads.REFN.w }} l={{ loads.REFN.l }}
vload_refn2 drefn2 0 {{ load_vds }}
xload_refp1 drefp1 refp1 vdd vdd {{ pmos }} w={{ loads.REFP.w }} l={{ loads.REFP.l }}
vload_refp1 drefp1 0 {vdd - {{ load_vds }}}
xload_refp2 drefp2 refp2 vdd vdd {{ pmos }} w={{ loads.REFP.w }} l={{ loads.REFP.l }}
vload_refp2 drefp2 0 {vdd - {{ load_vds }}}

* output, rendered by classquare from {{ sizing_file }}
.subckt output SUM IOUT MEM2 VDD VSS OE OEB G2 G2B
* output gate, closed in the output phase
X{{ d.mon.name }} IOUT OE SUM VSS {{ nmos }} w={{ d.mon.w }} l={{ d.mon.l }}
X{{ d.mop.name }} IOUT OEB SUM VDD {{ pmos }} w={{ d.mop.w }} l={{ d.mop.l }}

* memory cell 2 gate, closed in cell 2's two phases
X{{ d.m2n.name }} SUM G2 MEM2 VSS {{ nmos }} w={{ d.m2n.w }} l={{ d.m2n.l }}
X{{ d.m2p.name }} SUM G2B MEM2 VDD {{ pmos }} w={{ d.m2p.w }} l={{ d.m2p.l }}
.ends output

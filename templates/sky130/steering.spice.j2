* {{ name }}, rendered by classquare from {{ sizing_file }}
.subckt {{ name }} IX IY IN VDD VSS XS XSB YS YSB BIASN
* input switches: XS and YS route an input into IN, XSB and YSB into the dump node
X{{ d.sxi.name }} IX XS IN VSS {{ nmos }} w={{ d.sxi.w }} l={{ d.sxi.l }}
X{{ d.sxd.name }} IX XSB dump VSS {{ nmos }} w={{ d.sxd.w }} l={{ d.sxd.l }}
X{{ d.syi.name }} IY YS IN VSS {{ nmos }} w={{ d.syi.w }} l={{ d.syi.l }}
X{{ d.syd.name }} IY YSB dump VSS {{ nmos }} w={{ d.syd.w }} l={{ d.syd.l }}

* references: the PMOS stack sets every current from BIASN, the NMOS stack is fed from it
X{{ d.rps.name }} vcp BIASN VSS VSS {{ nmos }} w={{ d.rps.w }} l={{ d.rps.l }}
X{{ d.rp2.name }} vcp vcp rpm VDD {{ pmos }} w={{ d.rp2.w }} l={{ d.rp2.l }}
X{{ d.rp1.name }} rpm rpm VDD VDD {{ pmos }} w={{ d.rp1.w }} l={{ d.rp1.l }}
{%- for index in range(d.rns.count) %}
Xrns_{{ index + 1 }} vcn rpm VDD VDD {{ pmos }} w={{ d.rns.w }} l={{ d.rns.l }}
{%- endfor %}
X{{ d.rn2.name }} vcn vcn rnm VSS {{ nmos }} w={{ d.rn2.w }} l={{ d.rn2.l }}
X{{ d.rn1.name }} rnm rnm VSS VSS {{ nmos }} w={{ d.rn1.w }} l={{ d.rn1.l }}

* amplifier: PMOS pair from IN and the dump node into an NMOS mirror, output on gn
{%- for index in range(d.mt.count) %}
Xmt_{{ index + 1 }} t rpm VDD VDD {{ pmos }} w={{ d.mt.w }} l={{ d.mt.l }}
{%- endfor %}
X{{ d.mpi.name }} gn IN t VDD {{ pmos }} w={{ d.mpi.w }} l={{ d.mpi.l }}
X{{ d.mpd.name }} m dump t VDD {{ pmos }} w={{ d.mpd.w }} l={{ d.mpd.l }}
X{{ d.mnd.name }} m m VSS VSS {{ nmos }} w={{ d.mnd.w }} l={{ d.mnd.l }}
X{{ d.mnm.name }} gn m VSS VSS {{ nmos }} w={{ d.mnm.w }} l={{ d.mnm.l }}

* floating class-AB control between the output gates gp and gn
{%- for index in range(d.mfp.count) %}
Xmfp_{{ index + 1 }} gp rpm VDD VDD {{ pmos }} w={{ d.mfp.w }} l={{ d.mfp.l }}
{%- endfor %}
{%- for index in range(d.mfn.count) %}
Xmfn_{{ index + 1 }} gn rnm VSS VSS {{ nmos }} w={{ d.mfn.w }} l={{ d.mfn.l }}
{%- endfor %}
X{{ d.mcp.name }} gn vcp gp VDD {{ pmos }} w={{ d.mcp.w }} l={{ d.mcp.l }}
X{{ d.mcn.name }} gp vcn gn VSS {{ nmos }} w={{ d.mcn.w }} l={{ d.mcn.l }}

* output devices on the dump node
{%- for index in range(d.mp.count) %}
Xmp_{{ index + 1 }} dump gp VDD VDD {{ pmos }} w={{ d.mp.w }} l={{ d.mp.l }}
{%- endfor %}
{%- for index in range(d.mn.count) %}
Xmn_{{ index + 1 }} dump gn VSS VSS {{ nmos }} w={{ d.mn.w }} l={{ d.mn.l }}
{%- endfor %}

* Miller capacitors and the dump node's capacitor, top plate first
X{{ c.ccn.name }} gn dump {{ mim }} w={{ c.ccn.w }} l={{ c.ccn.l }}
X{{ c.ccp.name }} gp dump {{ mim }} w={{ c.ccp.w }} l={{ c.ccp.l }}
X{{ c.cd.name }} dump VSS {{ mim }} w={{ c.cd.w }} l={{ c.cd.l }}
.ends {{ name }}

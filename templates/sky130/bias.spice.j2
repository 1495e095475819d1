* bias, rendered by classquare from {{ sizing_file }}
.subckt bias IBIAS VDD VSS BIASN BIASP BIASQ VREF REFN1 REFP1 REFN2 REFP2
* IBIAS runs through the BIASQ diode, so that the squarer's bias device takes its current from the reference
* itself; the pass device, its gate on VSS, keeps the IBIAS pin off BIASQ
X{{ d.dq.name }} BIASQ BIASQ VDD VDD {{ pmos }} w={{ d.dq.w }} l={{ d.dq.l }}
X{{ d.ps.name }} IBIAS VSS BIASQ VDD {{ pmos }} w={{ d.ps.w }} l={{ d.ps.l }}

* BIASN is the NMOS master, on PMOS feeds of BIASQ's length; every NMOS feed is a unit on it
{%- for index in range(d.pfm.count) %}
Xpfm_{{ index + 1 }} BIASN BIASQ VDD VDD {{ pmos }} w={{ d.pfm.w }} l={{ d.pfm.l }}
{%- endfor %}
{%- for index in range(d.nm.count) %}
Xnm_{{ index + 1 }} BIASN BIASN VSS VSS {{ nmos }} w={{ d.nm.w }} l={{ d.nm.l }}
{%- endfor %}

* REFN lines: a diode of the fed device's size on PMOS feeds
{%- for line, feed, diode in (("REFN1", "pfr1", "dn1"), ("REFN2", "pfr2", "dn2")) %}
{%- for index in range(d[feed].count) %}
X{{ feed }}_{{ index + 1 }} {{ line }} BIASQ VDD VDD {{ pmos }} w={{ d[feed].w }} l={{ d[feed].l }}
{%- endfor %}
X{{ diode }} {{ line }} {{ line }} VSS VSS {{ nmos }} w={{ d[diode].w }} l={{ d[diode].l }}
{%- endfor %}

* PMOS lines: a diode of the fed device's length on NMOS feeds
{%- for line, feed, diode in (("BIASP", "nsp", "dp"), ("REFP1", "nsr1", "dp1"), ("REFP2", "nsr2", "dp2")) %}
{%- for index in range(d[feed].count) %}
X{{ feed }}_{{ index + 1 }} {{ line }} BIASN VSS VSS {{ nmos }} w={{ d[feed].w }} l={{ d[feed].l }}
{%- endfor %}
X{{ diode }} {{ line }} {{ line }} VDD VDD {{ pmos }} w={{ d[diode].w }} l={{ d[diode].l }}
{%- endfor %}

* VREF: one VGS of vn under VDD, less one VSG of vp, a replica of the squarer's mhs at its current density and
* body bias, so that the squarer's node follows VDD at VDD - VGS(vn); vn stands in an isolated p-well
X{{ d.vn.name }} VDD VDD top top {{ nmos }} w={{ d.vn.w }} l={{ d.vn.l }}
X{{ d.vp.name }} VREF VREF top VDD {{ pmos }} w={{ d.vp.w }} l={{ d.vp.l }}
{%- for index in range(d.nsv.count) %}
Xnsv_{{ index + 1 }} VREF BIASN VSS VSS {{ nmos }} w={{ d.nsv.w }} l={{ d.nsv.l }}
{%- endfor %}
X{{ c.cv.name }} VREF VDD {{ mim }} w={{ c.cv.w }} l={{ c.cv.l }}
.ends bias

* {{ name }}, rendered by classquare from {{ sizing_file }}
.subckt {{ name }} IN OUT VDD VSS BIASQ BIASN VREF
* Bult squarer: M1 and M3 from the input node, M2 in an isolated p-well with its bulk on IN
{%- for index in range(d.m1.count) %}
Xm1_{{ index + 1 }} IN IN VSS VSS {{ nmos }} w={{ d.m1.w }} l={{ d.m1.l }}
{%- endfor %}
{%- for index in range(d.m2.count) %}
Xm2_{{ index + 1 }} o v2 IN IN {{ nmos }} w={{ d.m2.w }} l={{ d.m2.l }}
{%- endfor %}
{%- for index in range(d.m3.count) %}
Xm3_{{ index + 1 }} o IN VSS VSS {{ nmos }} w={{ d.m3.w }} l={{ d.m3.l }}
{%- endfor %}

* V2 replica of one unit of M1 and of M2, fed by the squarer bias device
X{{ d.ra.name }} a a VSS VSS {{ nmos }} w={{ d.ra.w }} l={{ d.ra.l }}
X{{ d.rb.name }} v2 v2 a a {{ nmos }} w={{ d.rb.w }} l={{ d.rb.l }}
X{{ d.mb.name }} v2 BIASQ VDD VDD {{ pmos }} w={{ d.mb.w }} l={{ d.mb.l }}

* mirror input, its gate driven so that the squarer's output node o sits at VREF plus the VSG of mhs
{%- for index in range(d.mi.count) %}
Xmi_{{ index + 1 }} o g VDD VDD {{ pmos }} w={{ d.mi.w }} l={{ d.mi.l }}
{%- endfor %}
X{{ d.mhs.name }} g VREF o VDD {{ pmos }} w={{ d.mhs.w }} l={{ d.mhs.l }}
X{{ d.mhl.name }} g BIASN VSS VSS {{ nmos }} w={{ d.mhl.w }} l={{ d.mhl.l }}
* the holder's loop has its dominant pole on the mirror gate, top plate first
X{{ c.cg.name }} g VDD {{ mim }} w={{ c.cg.w }} l={{ c.cg.l }}

* ratio-k output with its regulated cascode
{%- for index in range(d.mo.count) %}
Xmo_{{ index + 1 }} dp g VDD VDD {{ pmos }} w={{ d.mo.w }} l={{ d.mo.l }}
{%- endfor %}
X{{ d.mc.name }} OUT fb dp VDD {{ pmos }} w={{ d.mc.w }} l={{ d.mc.l }}
X{{ d.ma.name }} fb dp VDD VDD {{ pmos }} w={{ d.ma.w }} l={{ d.ma.l }}
X{{ d.ml.name }} fb BIASN VSS VSS {{ nmos }} w={{ d.ml.w }} l={{ d.ml.l }}
.ends {{ name }}

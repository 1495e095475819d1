* {{ name }}, rendered by classquare from {{ sizing_file }}
{%- macro nmos_(name, d, g, s, device) %}
X{{ name }} {{ d }} {{ g }} {{ s }} VSS {{ nmos }} w={{ device.w }} l={{ device.l }}
{%- endmacro %}
{%- macro pmos_(name, d, g, s, device) %}
X{{ name }} {{ d }} {{ g }} {{ s }} VDD {{ pmos }} w={{ device.w }} l={{ device.l }}
{%- endmacro %}
{%- macro inv(name, out, a, n=d.ln, p=d.lp) %}
{{- nmos_(name ~ "_n", out, a, "VSS", n) }}
{{- pmos_(name ~ "_p", out, a, "VDD", p) }}
{%- endmacro %}
{%- macro nand(name, out, inputs) %}
{%- for a in inputs %}
{{- nmos_(name ~ "_n" ~ loop.index, out if loop.first else name ~ "_" ~ loop.index0, a, "VSS" if loop.last else name ~ "_" ~ loop.index, d.ln) }}
{%- endfor %}
{%- for a in inputs %}
{{- pmos_(name ~ "_p" ~ loop.index, out, a, "VDD", d.lp) }}
{%- endfor %}
{%- endmacro %}
{%- macro nor(name, out, inputs) %}
{%- for a in inputs %}
{{- nmos_(name ~ "_n" ~ loop.index, out, a, "VSS", d.ln) }}
{%- endfor %}
{%- for a in inputs %}
{{- pmos_(name ~ "_p" ~ loop.index, out if loop.first else name ~ "_" ~ loop.index0, a, "VDD" if loop.last else name ~ "_" ~ loop.index, d.lp) }}
{%- endfor %}
{%- endmacro %}
{#- out is low while every input of any one group is high: NMOS stacks in parallel, PMOS groups in series #}
{%- macro aoi(name, out, groups) %}
{%- for group in groups %}
{%- set outer = loop %}
{%- for a in group %}
{{- nmos_(name ~ "_n" ~ outer.index ~ loop.index, out if loop.first else name ~ "_s" ~ outer.index ~ loop.index0, a, "VSS" if loop.last else name ~ "_s" ~ outer.index ~ loop.index, d.ln) }}
{%- endfor %}
{%- endfor %}
{%- for group in groups %}
{%- set outer = loop %}
{%- for a in group %}
{{- pmos_(name ~ "_p" ~ outer.index ~ loop.index, out if outer.first else name ~ "_u" ~ outer.index0, a, "VDD" if outer.last else name ~ "_u" ~ outer.index, d.lp) }}
{%- endfor %}
{%- endfor %}
{%- endmacro %}
{%- macro gate(name, a, b, on_high, on_low) %}
{{- nmos_(name ~ "_n", a, on_high, b, d.ln) }}
{{- pmos_(name ~ "_p", a, on_low, b, d.lp) }}
{%- endmacro %}
{#- a static latch, open while enable is high, whose storage node m is its value; force holds the value at set
while it is high #}
{%- macro latch(name, q, data, enable, enable_b, force, force_b, set) %}
{{- gate(name ~ "_ti", data, name ~ "_m", enable, enable_b) }}
{%- if set %}
{{- nor(name ~ "_g", name ~ "_b", [name ~ "_m", force]) }}
{%- else %}
{{- nand(name ~ "_g", name ~ "_b", [name ~ "_m", force_b]) }}
{%- endif %}
{{- inv(name ~ "_f", q, name ~ "_b") }}
{{- gate(name ~ "_tf", q, name ~ "_m", enable_b, enable) }}
{%- endmacro %}
{#- out is high while every input of any one group is low: NMOS groups in series, PMOS stacks in parallel #}
{%- macro oai(name, out, groups) %}
{%- for group in groups %}
{%- set outer = loop %}
{%- for a in group %}
{{- nmos_(name ~ "_n" ~ outer.index ~ loop.index, out if outer.first else name ~ "_s" ~ outer.index0, a, "VSS" if outer.last else name ~ "_s" ~ outer.index, d.ln) }}
{%- endfor %}
{%- endfor %}
{%- for group in groups %}
{%- set outer = loop %}
{%- for a in group %}
{{- pmos_(name ~ "_p" ~ outer.index ~ loop.index, out if loop.first else name ~ "_u" ~ outer.index ~ loop.index0, a, "VDD" if loop.last else name ~ "_u" ~ outer.index ~ loop.index, d.lp) }}
{%- endfor %}
{%- endfor %}
{%- endmacro %}
{#- a ramp precharged to VDD while start is low and taken down by a sink on BIASN while it is high; the sense device
trips against a weak load on BIASN, and the hold device then takes the ramp to VSS, so that the trip is fast and
the sense device carries only the load's current. clear resets the output as the precharge starts. #}
{%- macro ramp(name, out, start, precharge, clear, sink, capacitor) %}
{{- pmos_(name ~ "_pre", name ~ "_r", precharge, "VDD", d.lp) }}
{{- nmos_(name ~ "_go", name ~ "_r", start, name ~ "_x", d.ln) }}
{%- for index in range(sink.count) %}
{{- nmos_(name ~ "_sink" ~ (index + 1), name ~ "_x" if loop.first else name ~ "_x" ~ index, "BIASN", "VSS" if loop.last else name ~ "_x" ~ (index + 1), sink) }}
{%- endfor %}
{{- nmos_(name ~ "_hold", name ~ "_x", out, "VSS", d.ln) }}
X{{ name }}_c {{ name }}_r VSS {{ mim }} w={{ capacitor.w }} l={{ capacitor.l }}
{{- pmos_(name ~ "_sense", out, name ~ "_r", "VDD", d.wp) }}
{{- nmos_(name ~ "_load", out, "BIASN", "VSS", d.wn) }}
{{- nmos_(name ~ "_clear", out, clear, "VSS", d.ln) }}
{%- endmacro %}
.subckt {{ name }} CLK RESET_N VDD VSS BIASN S1A S2A S1B S2B G2 G2B OE OEB XS XSB YS YSB VALID

* clock and reset
{{- inv("xck1", "ckb", "CLK", d.cn, d.cp) }}
{{- inv("xrst", "rst", "RESET_N") }}

* late clock, a bias-referenced delay after CLK rises, reset once the S2 delay has run out while CLK is low
{{- ramp("tl", "late", "dlyb", "dlyb", "dly", d.st, c.ct) }}

* the early count follows from CLK rising to the late clock and the late count after it; the late count opens
* only once the early count has shut
{{- nor("xw", "w", ["ckb", "late"]) }}
{{- inv("xwb", "wb", "w") }}
{{- inv("xlb", "lateb", "late") }}
{{- nor("xp", "p", ["lateb", "w"]) }}
{{- inv("xpb", "pb", "p") }}

* two-bit Johnson counters, states 00, 10, 11, 01 for phases 1 to 4, held in phase 4 while RESET_N is low; the
* early count leads the late count by one phase from CLK rising to the late clock and equals it otherwise
{{- latch("fea", "ea", "flb_b", "w", "wb", "rst", "RESET_N", false) }}
{{- latch("feb", "eb", "la", "w", "wb", "rst", "RESET_N", true) }}
{{- latch("fla", "la", "ea", "p", "pb", "rst", "RESET_N", false) }}
{{- latch("flb", "lb", "eb", "p", "pb", "rst", "RESET_N", true) }}

* the first CLK rise after RESET_N rises starts the count; until then both cells sit on SUM as diodes
{{- latch("fei", "ei", "rst", "w", "wb", "rst", "RESET_N", true) }}
{{- latch("fli", "li", "ei", "p", "pb", "rst", "RESET_N", true) }}

* a switch is closed only while both counts select it, so it opens as the early count moves and closes as the
* late count follows; cell 1 writes in phases 1 and 3, cell 2 in phase 2, and the output is read in phase 4
{%- set e = {"a": "fea_m", "ab": "fea_b", "b": "feb_m", "bb": "feb_b"} %}
{%- set l = {"a": "fla_m", "ab": "fla_b", "b": "flb_m", "bb": "flb_b", "i": "fli_m", "ib": "fli_b"} %}
{{- aoi("xo1e", "odde", [[e.a, e.b], [e.ab, e.bb]]) }}
{{- aoi("xo1l", "oddl", [[l.a, l.b], [l.ab, l.bb]]) }}
{{- aoi("xw1l", "w1l", [[l.a, l.bb], [l.ab, l.b]]) }}
{{- oai("xs1a", "S1A", [["odde", "oddl"], ["fei_b"]]) }}
{{- oai("xs1b", "S1B", [[l.ab, l.b, e.ab, e.b], ["fei_b"]]) }}
{{- nor("xoe", "OE", [l.i, l.a, l.bb, e.a, e.bb]) }}
{{- nand("xoeb", "OEB", [l.ib, l.ab, l.b, e.ab, e.b]) }}
{{- inv("xva", "VALID", "OEB") }}

* S2 opens a bias-referenced delay after CLK falls in the three write phases, and closes with the late count;
* each S2 is a set-reset gate, so that the delay's own reset at CLK rising never reaches it. The delay runs in
* phase 4 as well, because its end resets the late clock.
{{- ramp("dl", "dly", "ckb", "ckb", "CLK", d.sd, c.cd) }}
{{- inv("xdlyb", "dlyb", "dly") }}
{{- aoi("xs2a", "S2A", [["w1l", "dly"], ["s2ax"]]) }}
{{- nor("xs2ax", "s2ax", ["rst", "S2A", "p"]) }}
{{- aoi("xs2b", "S2B", [[l.a, l.bb, "dly"], ["s2bx"]]) }}
{{- nor("xs2bx", "s2bx", ["rst", "S2B", "p"]) }}

* cell 2's gate, closed until the count starts, and the steering, from the late count
{{- nand("xg2", "G2", [l.ab, l.ib]) }}
{{- nor("xg2b", "G2B", [l.a, l.i]) }}
{{- inv("xxs", "XS", l[order.xb]) }}
{{- inv("xxsb", "XSB", l[order.x]) }}
{{- inv("xys", "YS", l[order.yb]) }}
{{- inv("xysb", "YSB", l[order.y]) }}
.ends {{ name }}

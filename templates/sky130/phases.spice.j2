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
{#- out is low while enable is high and any input is high #}
{%- macro oai(name, out, inputs, enable) %}
{%- for a in inputs %}
{{- nmos_(name ~ "_n" ~ loop.index, out, a, name ~ "_0", d.ln) }}
{%- endfor %}
{{- nmos_(name ~ "_ne", name ~ "_0", enable, "VSS", d.ln) }}
{%- for a in inputs %}
{{- pmos_(name ~ "_p" ~ loop.index, out if loop.first else name ~ "_" ~ loop.index0, a, "VDD" if loop.last else name ~ "_" ~ loop.index, d.lp) }}
{%- endfor %}
{{- pmos_(name ~ "_pe", out, enable, "VDD", d.lp) }}
{%- endmacro %}
{%- macro gate(name, a, b, on_high, on_low) %}
{{- nmos_(name ~ "_n", a, on_high, b, d.ln) }}
{{- pmos_(name ~ "_p", a, on_low, b, d.lp) }}
{%- endmacro %}
{#- the master opens on (master, master_b) and the slave on (slave, slave_b), two windows that never meet #}
{%- macro flop(name, q, data, master, master_b, slave, slave_b, clear, clear_b, set) %}
{{- gate(name ~ "_ti", data, name ~ "_m", master, master_b) }}
{%- if set %}
{{- nor(name ~ "_mg", name ~ "_mb", [name ~ "_m", clear]) }}
{%- else %}
{{- nand(name ~ "_mg", name ~ "_mb", [name ~ "_m", clear_b]) }}
{%- endif %}
{{- inv(name ~ "_mf", name ~ "_mr", name ~ "_mb") }}
{{- gate(name ~ "_tm", name ~ "_mr", name ~ "_m", master_b, master) }}
{{- gate(name ~ "_ts", name ~ "_mb", name ~ "_s", slave, slave_b) }}
{%- if set %}
{{- nand(name ~ "_sg", q, [name ~ "_s", clear_b]) }}
{%- else %}
{{- nor(name ~ "_sg", q, [name ~ "_s", clear]) }}
{%- endif %}
{{- inv(name ~ "_sf", name ~ "_sr", q) }}
{{- gate(name ~ "_tf", name ~ "_sr", name ~ "_s", slave_b, slave) }}
{%- endmacro %}
{#- the ramp stops where it trips, so that its precharge restores only that swing, not the whole supply #}
{%- macro ramp(name, out, out_b, start, reset, reset_b, sink, capacitor) %}
{{- pmos_(name ~ "_pre", name ~ "_r", reset_b, "VDD", d.lp) }}
{{- nmos_(name ~ "_stop", name ~ "_r", out_b, name ~ "_e", d.ln) }}
{{- nmos_(name ~ "_go", name ~ "_e", start, name ~ "_x", d.ln) }}
{%- for index in range(sink.count) %}
{{- nmos_(name ~ "_sink" ~ (index + 1), name ~ "_x" if loop.first else name ~ "_x" ~ index, "BIASN", "VSS" if loop.last else name ~ "_x" ~ (index + 1), sink) }}
{%- endfor %}
{{- nmos_(name ~ "_hold", name ~ "_x", name ~ "_q", "VSS", d.ln) }}
{%- if capacitor %}
X{{ name }}_c {{ name }}_r VSS {{ mim }} w={{ capacitor.w }} l={{ capacitor.l }}
{%- endif %}
{{- pmos_(name ~ "_sense", name ~ "_q", name ~ "_r", "VDD", d.lp) }}
{{- nmos_(name ~ "_clear", name ~ "_q", reset, "VSS", d.ln) }}
{{- inv(name ~ "_i1", out_b, name ~ "_q", d.wn, d.wp) }}
{{- inv(name ~ "_i2", out, out_b) }}
{%- endmacro %}
.subckt {{ name }} CLK RESET_N VDD VSS BIASN S1A S2A S1B S2B G2 G2B OE OEB XS XSB YS YSB VALID

* clock and reset
{{- inv("xck1", "ckb", "CLK", d.cn, d.cp) }}
{{- inv("xck2", "ck", "ckb") }}
{{- inv("xrst", "rst", "RESET_N") }}

* late clock, a bias-referenced delay after CLK rises
{{- ramp("tl", "ckd", "ckdb", "ck", "ckb", "ck", d.st, c.ct) }}
{{- nand("xpre", "preb", ["ck", "ckd"]) }}
{{- inv("xpr", "pre", "preb") }}
{{- nor("xopen", "open", ["ck", "pre"]) }}
{{- inv("xopenb", "openb", "open") }}

* the kill window holds the memory switches and the output gate open from CLK rising until the counter's decode
* has settled; its delay stages are slow only on the edge that ends the window
{{- inv("xk1", "pre1", "pre", d.kn, d.lp) }}
{{- inv("xk2", "pre2", "pre1", d.ln, d.kp) }}
{{- inv("xk3", "pre3", "pre2", d.kn, d.lp) }}
{{- inv("xk4", "pre4", "pre3", d.ln, d.kp) }}
{{- nor("xkill", "kill", ["ckb", "pre4"]) }}

* Johnson counter, held in phase 4 while RESET_N is low; each master opens once CLK is low and its slave is
* shut, and each slave opens after the late clock, while its master is shut
{{- flop("fa", "a", "bb", "open", "openb", "pre", "preb", "rst", "RESET_N", false) }}
{{- flop("fb", "b", "a", "open", "openb", "pre", "preb", "rst", "RESET_N", true) }}
{{- inv("xab", "ab", "a") }}
{{- inv("xbb", "bb", "b") }}

* the first kill window after RESET_N rises starts the count, and the start gate then rests; phase 4 before it is not a product
{{- nand("xedge", "edgeb", ["kill", "RESET_N", "idle"]) }}
{{- nand("xrun", "run", ["edgeb", "idle"]) }}
{{- nand("xidle", "idle", ["run", "RESET_N"]) }}

* memory switches, opened at once as CLK rises and closed after the kill window; both cells' S1 stay closed until
* the generator starts, so that the cells sit on SUM as diodes
{{- nmos_("xw1_n1", "w1b", "a", "xw1_1", d.ln) }}
{{- nmos_("xw1_n2", "xw1_1", "b", "VSS", d.ln) }}
{{- nmos_("xw1_n3", "w1b", "ab", "xw1_2", d.ln) }}
{{- nmos_("xw1_n4", "xw1_2", "bb", "VSS", d.ln) }}
{{- pmos_("xw1_p1", "w1b", "a", "xw1_3", d.lp) }}
{{- pmos_("xw1_p2", "w1b", "b", "xw1_3", d.lp) }}
{{- pmos_("xw1_p3", "xw1_3", "ab", "VDD", d.lp) }}
{{- pmos_("xw1_p4", "xw1_3", "bb", "VDD", d.lp) }}
{{- oai("xs1a", "S1A", ["w1b", "kill"], "run") }}
{{- oai("xs1b", "S1B", ["ab", "b", "kill"], "run") }}
{{- nor("xoe", "read", ["a", "bb", "kill", "idle"]) }}
{{- inv("xoeb", "OEB", "read") }}
{{- inv("xoe2", "OE", "OEB") }}
{{- inv("xva", "VALID", "OEB") }}

* S2 opens a bias-referenced delay after CLK falls and closes after the late clock; the delay idles in phase 4 and
* until the generator starts. Each S2 opens only while its own S1 is closed and then holds itself open until the
* late clock, so that it never follows the counter's decode as the count moves.
{{- nor("xgo", "go", ["ck", "read", "idle"]) }}
{{- ramp("dl", "dly", "dlyb", "go", "pre", "preb", d.sd, c.cd) }}
{{- nor("xlate", "late", ["dlyb", "pre", "idle"]) }}
{{- oai("xs2a", "S2A", ["S1A", "s2ao"], "late") }}
{{- inv("xs2ao", "s2ao", "S2A") }}
{{- oai("xs2b", "S2B", ["S1B", "s2bo"], "late") }}
{{- inv("xs2bo", "s2bo", "S2B") }}

* cell 2's gate, closed until the generator starts, and the steering, from the counter
{{- nor("xg2b", "G2B", ["a", "idle"]) }}
{{- inv("xg2", "G2", "G2B") }}
{%- set steer = {"a": ("ab", "a"), "ab": ("a", "ab"), "b": ("bb", "b"), "bb": ("b", "bb")} %}
{{- inv("xxs", "XS", steer[order.x][0]) }}
{{- inv("xxsb", "XSB", steer[order.x][1]) }}
{{- inv("xys", "YS", steer[order.y][0]) }}
{{- inv("xysb", "YSB", steer[order.y][1]) }}
.ends {{ name }}

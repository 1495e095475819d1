bias cell from an ideal 0.25 uA IBIAS, each line loaded by the device that it drives, the squarer on BIASQ, BIASN and VREF
.include $ROOT/build/sky130/netlist/bias.spice
.include $ROOT/build/sky130/netlist/bias_loads.spice
.include $ROOT/build/sky130/netlist/squarer.spice
.param vdd=3.3

vdd vdd 0 {vdd}
vcell vdd vcell 0
ibias ibias 0 0.25u
xdut ibias vcell 0 biasn biasp biasq vref refn1 refp1 refn2 refp2 bias

* the squarer at zero input, its k output into the memory's input voltage
xsquarer in out vdd 0 biasq biasn vref squarer
iin 0 in 0
vout out 0 {vload_bias}

.control
op
let idd_ua = i(vcell)*1e6
let biasn_ua = -i(vload_biasn)*1e6
let biasp_ua = i(vload_biasp)*1e6
let refn1_ua = -i(vload_refn1)*1e6
let refn2_ua = -i(vload_refn2)*1e6
let refp1_ua = i(vload_refp1)*1e6
let refp2_ua = i(vload_refp2)*1e6
let vref_v = v(vref)
let node_v = v(xsquarer.o)

* io from the zero-input output, k (1 + r3) io plus k times the holder's current
let io_ua = (i(vout)/v(const_k) - v(const_iamp)*1e-6)/(1 + v(const_r3))*1e6

* the squarer's node against its window: mi's VSD at its need, mhs's VSD at its need, the law's floor
let mi_margin_mv = (v(vdd) - v(xsquarer.o) - v(const_mi))*1e3
let mhs_margin_mv = (v(xsquarer.o) - v(xsquarer.g) - v(const_mhs))*1e3
let floor_margin_mv = (v(xsquarer.o) - v(const_floor))*1e3
let node_margin_mv = mi_margin_mv
if mhs_margin_mv < node_margin_mv
  let node_margin_mv = mhs_margin_mv
end
if floor_margin_mv < node_margin_mv
  let node_margin_mv = floor_margin_mv
end
print idd_ua biasn_ua biasp_ua refn1_ua refn2_ua refp1_ua refp2_ua io_ua vref_v node_v
print mi_margin_mv mhs_margin_mv floor_margin_mv node_margin_mv
.endc
.end

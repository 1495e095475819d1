output path: leakage of each open gate with 0.5 V across it, and on-resistance of each closed gate at VOUT
.include $ROOT/build/sky130/netlist/output.spice
.include $ROOT/build/sky130/netlist/output_bias.spice
.option reltol=1e-6 abstol=1e-16 gmin=1e-18
.param vdd=3.3 oe=0 g2=0

vdd vdd 0 {vdd}
voe oe 0 {oe*vdd}
voeb oeb 0 {(1-oe)*vdd}
vg2 g2 0 {g2*vdd}
vg2b g2b 0 {(1-g2)*vdd}
xdut sum iout mem2 vdd 0 oe oeb g2 g2b output

* SUM held at VOUT through the ammeter, each far end at VOUT plus a swept step
vload load 0 {vout_output}
vsum sum load 0
vstepout iout load 0
vstepmem mem2 load 0

.control
* both gates open; the larger of the two leaks as the far end goes 0.5 V above and below SUM
dc vstepout -0.5 0.5 1
let leak_out_below_na = 1e9*abs(i(vsum)[0])
let leak_out_above_na = 1e9*abs(i(vsum)[1])
let leak_out_na = 1e9*vecmax(abs(i(vsum)))
print leak_out_below_na leak_out_above_na leak_out_na
dc vstepmem -0.5 0.5 1
let leak_g2_below_na = 1e9*abs(i(vsum)[0])
let leak_g2_above_na = 1e9*abs(i(vsum)[1])
let leak_g2_na = 1e9*vecmax(abs(i(vsum)))
print leak_g2_below_na leak_g2_above_na leak_g2_na

* one gate closed at a time; its slope over 10 mV either side of VOUT
alterparam oe=1
reset
dc vstepout -10m 10m 20m
let ron_out_kohm = 1e-3*20m/(i(vsum)[1] - i(vsum)[0])
print ron_out_kohm
alterparam oe=0
alterparam g2=1
reset
dc vstepmem -10m 10m 20m
let ron_g2_kohm = 1e-3*20m/(i(vsum)[1] - i(vsum)[0])
print ron_g2_kohm
.endc
.end

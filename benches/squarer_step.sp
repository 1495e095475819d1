squarer k output settling after input steps of +4 uA and -8 uA, the output held at the memory's input
.include $ROOT/build/sky130/netlist/squarer.spice
.include $ROOT/build/sky130/netlist/squarer_parameters.spice
.include $ROOT/build/sky130/netlist/bias.spice
* gear integration, because the trapezoidal rule rings undamped in the loop of wiring capacitors between OUT
* and the bench's held nodes and read several nA on the extracted cell with every node voltage settled
.option method=gear reltol=1e-5 abstol=1e-14
.param vdd=3.3

vdd vdd 0 {vdd}
ibias ibias 0 0.25u
xbias ibias vdd 0 biasn biasp biasq vref refn1 refp1 refn2 refp2 bias
xdut in out vdd 0 biasq biasn vref squarer

* 0 to +4 uA at 1 us, +4 to -4 uA at 4 us, each held for 3 us
iin 0 in pwl(0 0 1u 0 1.01u 4u 4u 4u 4.01u -4u 7u -4u)
vload out 0 {vload_squarer}

.control
tran 1n 7u 0 1n
meas tran final_up find i(vload) at=3.99u
meas tran final_down find i(vload) at=6.99u
meas tran half_up find i(vload) at=1.51u
meas tran half_down find i(vload) at=4.51u
meas tran one_up find i(vload) at=2.01u
meas tran one_down find i(vload) at=5.01u
let settle_half_na = 1e9*max(abs(half_up - final_up), abs(half_down - final_down))
let settle_na = 1e9*max(abs(one_up - final_up), abs(one_down - final_down))
print settle_half_na settle_na
.endc
.end

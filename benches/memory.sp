memory_cell writes +2 uA and -2 uA at the 400 kHz timing and reads each in the next phase
.include $ROOT/build/sky130/netlist/memory_cell.spice
.include $ROOT/build/sky130/netlist/memory_bias.spice
.option reltol=1e-5 abstol=1e-15 vntol=1e-7
.param vdd=3.3 iwrite=2u

vdd vdd 0 {vdd}
xbias vdd 0 biasn biasp refn refp memory_bias
xdut io vdd 0 ph1 ph2 biasn biasp refn refp memory_cell

* phases of 2.5 us: write +2 uA, read, write -2 uA, read
* S2 opens 1.7 us into a write phase, S1 opens 0.5 us later, S2 closes 0.1 us after that
vph1 ph1 0 pwl(0 {vdd} 2.2u {vdd} 2.21u 0 5u 0 5.01u {vdd} 7.2u {vdd} 7.21u 0)
vph2 ph2 0 pwl(0 {vdd} 1.7u {vdd} 1.71u 0 2.3u 0 2.31u {vdd} 6.7u {vdd} 6.71u 0 7.3u 0 7.31u {vdd})
iwrite 0 io pwl(0 {iwrite} 2.5u {iwrite} 2.51u 0 5u 0 5.01u {-iwrite} 7.5u {-iwrite} 7.51u 0)

* compliance of the write source, so that a cell that can't take the current clamps near the rails
dlow 0 io dclamp
dhigh io vdd dclamp
.model dclamp d is=1e-18

* read load held at vout through a 1 mS conductance that turns on in the read phases
vread rd 0 pwl(0 0 2.5u 0 2.51u 1 5u 1 5.01u 0 7.5u 0 7.51u 1)
vout load 0 {vout_memory}
bread load sense i=v(rd)*v(load,sense)*1m
vsense sense io 0

.control
tran 2n 10u
meas tran read_pos avg i(vsense) from=4.75u to=5u
meas tran read_neg avg i(vsense) from=9.75u to=10u
let error_pos = abs(read_pos - 2u)
let error_neg = abs(read_neg + 2u)
let error_pct = 100*(error_pos + error_neg + abs(error_pos - error_neg))/2/2u
print read_pos read_neg error_pct
.endc
.end

memory_cell writes +2 uA and -2 uA at the 400 kHz timing and reads each in the next phase
.include $ROOT/build/sky130/netlist/memory_cell.spice
.include $ROOT/build/sky130/netlist/memory_bias.spice
.option reltol=1e-5 abstol=1e-15 vntol=1e-7
.param vdd=3.3 iwrite=2u

vdd vdd 0 {vdd}
xbias vdd 0 biasn biasp refn refp memory_bias
xdut io vdd 0 ph1 ph2 biasn biasp refn refp memory_cell

* phases of 2.5 us from CLK's rising edges: write +2 uA, read, write -2 uA, read, at the edges of the extracted
* phase generator at ss, 125 C and 45 % duty, where its first sub-phase is shortest (benches/phases.sp in
* `make signoff` at commit c11fc6d): S1 and the read load close 117 ns after the edge, S2 opens 1.422 us after it,
* S1 opens 7 ns after the next edge, and S2 closes and the input changes 103 ns after that; the first write starts
* with S1 closed
.param late=103n close=117n first=1.422u open=7n
vph1 ph1 0 pwl(0 {vdd} {2.5u+open} {vdd} {2.5u+open+10n} 0 {5u+close} 0 {5u+close+10n} {vdd} {7.5u+open} {vdd} {7.5u+open+10n} 0)
vph2 ph2 0 pwl(0 {vdd} {first} {vdd} {first+10n} 0 {2.5u+late} 0 {2.5u+late+10n} {vdd} {5u+first} {vdd} {5u+first+10n} 0 {7.5u+late} 0 {7.5u+late+10n} {vdd})
iwrite 0 io pwl(0 {iwrite} {2.5u+late} {iwrite} {2.5u+late+10n} 0 {5u+late} 0 {5u+late+10n} {-iwrite} {7.5u+late} {-iwrite} {7.5u+late+10n} 0)

* compliance of the write source, so that a cell that can't take the current clamps near the rails
dlow 0 io dclamp
dhigh io vdd dclamp
.model dclamp d is=1e-18

* read load held at vout through a 1 mS conductance that turns on in the read phases, as the output gate does
vread rd 0 pwl(0 0 {2.5u+close} 0 {2.5u+close+10n} 1 {5u+open} 1 {5u+open+10n} 0 {7.5u+close} 0 {7.5u+close+10n} 1)
vout load 0 {vout_memory}
bread load sense i=v(rd)*v(load,sense)*1m
vsense sense io 0

.control
* The largest step is 1.9 ns, not the 2 ns output step, because steps of 2 ns after the last breakpoint can end
* a rounding error short of the stop time, and ngspice then fails on a vanishing last step (one mismatch sample did).
tran 2n 10u 0 1.9n
meas tran read_pos avg i(vsense) from=4.75u to=5u
meas tran read_neg avg i(vsense) from=9.75u to=10u
let error_pos = abs(read_pos - 2u)
let error_neg = abs(read_neg + 2u)
let error_pct = 100*(error_pos + error_neg + abs(error_pos - error_neg))/2/2u
print read_pos read_neg error_pct
.endc
.end

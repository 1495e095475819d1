steering routes IX and IY at -2, 0 and +2 uA through the four phases into the sized squarer or the dump node
.include $ROOT/build/sky130/netlist/steering.spice
.include $ROOT/build/sky130/netlist/squarer.spice
.include $ROOT/build/sky130/netlist/squarer_parameters.spice
.include $ROOT/build/sky130/netlist/bias.spice
.option method=gear reltol=1e-4
.param vdd=3.3

vdd vdd 0 {vdd}
ibias ibias 0 0.25u
xbias ibias vdd 0 biasn biasp biasq vref refn1 refp1 refn2 refp2 bias
xsquarer in out vdd 0 biasq biasn vref squarer
vload out 0 {vload_squarer}

* the steering cell's own supply runs through vcell, so that its current is the holder's
vcell vdd vcell 0
xdut ix iy in vcell 0 xs xsb ys ysb biasn steering

* order Ix, 0, Iy, Ix+Iy: X into IN in phases 1 and 4, Y in phases 3 and 4, 2.5 us a phase
vxs xs 0 pwl(0 {vdd} 2.5u {vdd} 2.51u 0 7.5u 0 7.51u {vdd} 10u {vdd}) r=0
vxsb xsb 0 pwl(0 0 2.5u 0 2.51u {vdd} 7.5u {vdd} 7.51u 0 10u 0) r=0
vys ys 0 pwl(0 0 5u 0 5.01u {vdd} 9.99u {vdd} 10u 0) r=0
vysb ysb 0 pwl(0 {vdd} 5u {vdd} 5.01u 0 9.99u 0 10u {vdd}) r=0

* one multiplication each for (Ix, Iy) = (-2, -2), (-2, 0), ... (+2, +2) uA, positive into the cell
ix 0 ix pwl(0u -2u 10u -2u 10.01u -2u 20u -2u 20.01u -2u 30u -2u 30.01u 0u 40u 0u 40.01u 0u 50u 0u 50.01u 0u 60u 0u
+ 60.01u 2u 70u 2u 70.01u 2u 80u 2u 80.01u 2u 90u 2u)
iy 0 iy pwl(0u -2u 10u -2u 10.01u 0u 20u 0u 20.01u 2u 30u 2u 30.01u -2u 40u -2u 40.01u 0u 50u 0u 50.01u 2u 60u 2u
+ 60.01u -2u 70u -2u 70.01u 0u 80u 0u 80.01u 2u 90u 2u)

* compliance of the input sources: each clamps about 1 V either side of IN
bclamp_low clamp_low 0 v=v(in)-0.3
bclamp_high clamp_high 0 v=v(in)+0.3
dxlow clamp_low ix dclamp
dxhigh ix clamp_high dclamp
dylow clamp_low iy dclamp
dyhigh iy clamp_high dclamp
.model dclamp d is=1e-18

.control
tran 5n 90u 0 20n
let gap = abs(v(xdut.dump) - v(in))
meas tran gap_1 max gap from=0u to=10u
meas tran gap_2 max gap from=10u to=20u
meas tran gap_3 max gap from=20u to=30u
meas tran gap_4 max gap from=30u to=40u
meas tran gap_5 max gap from=40u to=50u
meas tran gap_6 max gap from=50u to=60u
meas tran gap_7 max gap from=60u to=70u
meas tran gap_8 max gap from=70u to=80u
meas tran gap_9 max gap from=80u to=90u
let dump_mv = 1000*max(max(max(max(gap_1, gap_2), max(gap_3, gap_4)), max(max(gap_5, gap_6), max(gap_7, gap_8))), gap_9)

* both inputs at zero from 40 us; the first phase after the step is left out
meas tran standing avg i(vcell) from=42.5u to=50u
let standing_ua = 1e6*standing
print dump_mv standing_ua
.endc
.end

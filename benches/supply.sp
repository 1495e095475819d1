multiplier's VDD current at five input points after reset, with the supply table's branches from device currents
.include $ROOT/build/sky130/netlist/multiplier.spice
.include $ROOT/build/sky130/netlist/multiplier_parameters.spice
* chgtol at most 3e-16 C, so that the phase counter keeps its steps at a 20 ns output step
.option method=gear reltol=1e-4 chgtol=3e-16
.param vdd=3.3 period=2.5u edge=10n duty=0.45
.csparam th={vdd/2}

vdd vdd 0 {vdd}
ibias ibias 0 0.25u
* RESET_N low over the clock's first period; the first multiplication starts at CLK's rising edge at 3 us
vrst rn 0 pwl(0 0 2.5u 0 2.51u {vdd})
vclk clk 0 pulse(0 {vdd} {0.5u - edge/2} {edge} {edge} {duty*period - edge} {period})
vout iout 0 {vout_multiplier}
xdut ix iy iout vdd 0 ibias clk rn valid multiplier

* one multiplication each at (Ix, Iy) = (-2, -2), (-2, +2), (+2, -2), (+2, +2) and (0, 0) uA, positive into the
* block, each changed 20 ns into its multiplication's first phase
iix 0 ix pwl(0 -2u 13.02u -2u 13.03u -2u 23.02u -2u 23.03u 2u 33.02u 2u 33.03u 2u 43.02u 2u 43.03u 0u)
iiy 0 iy pwl(0 -2u 13.02u -2u 13.03u 2u 23.02u 2u 23.03u -2u 33.02u -2u 33.03u 2u 43.02u 2u 43.03u 0u)

.control
* branches: the schematic's device names (classquare drops this part where the cells are extracted)
* ngspice gives [id] of a conducting PMOS device as a positive number, the current from its source to its drain
save @m.xdut.xsquarer.xmi_1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xsquarer.xmi_2.msky130_fd_pr__pfet_g5v0d10v5[id]
save @m.xdut.xsquarer.xmo_1.msky130_fd_pr__pfet_g5v0d10v5[id]
save @m.xdut.xsquarer.xmb.msky130_fd_pr__pfet_g5v0d10v5[id]
save @m.xdut.xsquarer.xma.msky130_fd_pr__pfet_g5v0d10v5[id]
save @m.xdut.xcell1.xmal.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xcell1.xmrp.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xcell1.xmra.msky130_fd_pr__pfet_g5v0d10v5[id]
save @m.xdut.xcell2.xmal.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xcell2.xmrp.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xcell2.xmra.msky130_fd_pr__pfet_g5v0d10v5[id]
save @m.xdut.xsteering.xrp1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xsteering.xrns_1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xsteering.xmt_1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xsteering.xmt_2.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xsteering.xmfp_1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xsteering.xmfp_2.msky130_fd_pr__pfet_g5v0d10v5[id]
save @m.xdut.xsteering.xmp_1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xsteering.xmp_2.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xsteering.xmp_3.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xsteering.xmp_4.msky130_fd_pr__pfet_g5v0d10v5[id]
save @m.xdut.xbias.xdq.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xbias.xpfm_1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xbias.xpfr1_1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xbias.xpfr2_1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xbias.xdp.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xbias.xdp1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xbias.xdp2.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xbias.xvn.msky130_fd_pr__nfet_g5v0d10v5[id]
save v(xdut.in) v(xdut.xsquarer.dp) v(xdut.xcell1.d) v(xdut.xcell1.dp)
* end of branches
save i(vdd) i(vout) v(valid)
tran 20n 53.1u
let idd = -i(vdd)

* each multiplication's mean VDD current, and its product in the last tenth of its output phase
meas tran idd_m2m2 avg idd from=3u to=13u
meas tran out_m2m2 avg i(vout) from=12.75u to=12995n
meas tran idd_m2p2 avg idd from=13u to=23u
meas tran out_m2p2 avg i(vout) from=22.75u to=22995n
meas tran idd_p2m2 avg idd from=23u to=33u
meas tran out_p2m2 avg i(vout) from=32.75u to=32995n
meas tran idd_p2p2 avg idd from=33u to=43u
meas tran out_p2p2 avg i(vout) from=42.75u to=42995n
meas tran idd_0_0 avg idd from=43u to=53u
meas tran out_0_0 avg i(vout) from=52.75u to=52995n
let idd_ua = idd_m2m2
if idd_m2p2 > idd_ua
  let idd_ua = idd_m2p2
end
if idd_p2m2 > idd_ua
  let idd_ua = idd_p2m2
end
if idd_p2p2 > idd_ua
  let idd_ua = idd_p2p2
end
if idd_0_0 > idd_ua
  let idd_ua = idd_0_0
end
let idd_ua = 1e6*idd_ua
let idd_m2m2_ua = 1e6*idd_m2m2
let idd_m2p2_ua = 1e6*idd_m2p2
let idd_p2m2_ua = 1e6*idd_p2m2
let idd_p2p2_ua = 1e6*idd_p2p2
let idd_0_0_ua = 1e6*idd_0_0
let product_m2m2_na = 1e9*out_m2m2
let product_m2p2_na = 1e9*out_m2p2
let product_p2m2_na = 1e9*out_p2m2
let product_p2p2_na = 1e9*out_p2p2
let product_0_0_na = 1e9*out_0_0

* VALID: low until the first product's output phase, then one rising edge for each multiplication
meas tran valid_early max v(valid) from=0 to=10.5u
let valid_early_v = valid_early
let points = length(time)
let high = v(valid) gt th
let valid_edges = floor(mean(high[1,points-1] gt high[0,points-2])*(points - 1) + 0.5)
print valid_edges valid_early_v
print idd_ua idd_m2m2_ua idd_m2p2_ua idd_p2m2_ua idd_p2p2_ua idd_0_0_ua
print product_m2m2_na product_m2p2_na product_p2m2_na product_p2p2_na product_0_0_na

* branches: the schematic's device names (classquare drops this part where the cells are extracted)
* the squarer's mirror input mi, with the squarer's current and its holder's
let squarer_input = @m.xdut.xsquarer.xmi_1.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xdut.xsquarer.xmi_2.msky130_fd_pr__pfet_g5v0d10v5[id]
* the k output mo into the memory branch
let k_output = @m.xdut.xsquarer.xmo_1.msky130_fd_pr__pfet_g5v0d10v5[id]
* the V2 replica's feed mb
let replica = @m.xdut.xsquarer.xmb.msky130_fd_pr__pfet_g5v0d10v5[id]
* the squarer's output cascode amplifier ma
let squarer_amplifier = @m.xdut.xsquarer.xma.msky130_fd_pr__pfet_g5v0d10v5[id]
* memory cell 1: source reference mrp and the amplifiers mal and mra
let cell1 = @m.xdut.xcell1.xmal.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xdut.xcell1.xmrp.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xdut.xcell1.xmra.msky130_fd_pr__pfet_g5v0d10v5[id]
* memory cell 2: source reference mrp and the amplifiers mal and mra
let cell2 = @m.xdut.xcell2.xmal.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xdut.xcell2.xmrp.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xdut.xcell2.xmra.msky130_fd_pr__pfet_g5v0d10v5[id]
* the steering holder's references, amplifier tail and class-AB control
let holder = @m.xdut.xsteering.xrp1.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xdut.xsteering.xrns_1.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xdut.xsteering.xmt_1.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xdut.xsteering.xmt_2.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xdut.xsteering.xmfp_1.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xdut.xsteering.xmfp_2.msky130_fd_pr__pfet_g5v0d10v5[id]
* the holder's source mp on the dump node
let dump = @m.xdut.xsteering.xmp_1.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xdut.xsteering.xmp_2.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xdut.xsteering.xmp_3.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xdut.xsteering.xmp_4.msky130_fd_pr__pfet_g5v0d10v5[id]
* the bias cell: the BIASQ diode with IBIAS, every diode and feed on VDD, and VREF's leg vn
let bias = @m.xdut.xbias.xdq.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xdut.xbias.xpfm_1.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xdut.xbias.xpfr1_1.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xdut.xbias.xpfr2_1.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xdut.xbias.xdp.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xdut.xbias.xdp1.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xdut.xbias.xdp2.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xdut.xbias.xvn.msky130_fd_pr__nfet_g5v0d10v5[id]
* each branch's mean over each multiplication; the generator's is the rest of VDD's current
meas tran squarer_input_m2m2 avg squarer_input from=3u to=13u
meas tran k_output_m2m2 avg k_output from=3u to=13u
meas tran replica_m2m2 avg replica from=3u to=13u
meas tran squarer_amplifier_m2m2 avg squarer_amplifier from=3u to=13u
meas tran cell1_m2m2 avg cell1 from=3u to=13u
meas tran cell2_m2m2 avg cell2 from=3u to=13u
meas tran holder_m2m2 avg holder from=3u to=13u
meas tran dump_m2m2 avg dump from=3u to=13u
meas tran bias_m2m2 avg bias from=3u to=13u
meas tran squarer_input_m2p2 avg squarer_input from=13u to=23u
meas tran k_output_m2p2 avg k_output from=13u to=23u
meas tran replica_m2p2 avg replica from=13u to=23u
meas tran squarer_amplifier_m2p2 avg squarer_amplifier from=13u to=23u
meas tran cell1_m2p2 avg cell1 from=13u to=23u
meas tran cell2_m2p2 avg cell2 from=13u to=23u
meas tran holder_m2p2 avg holder from=13u to=23u
meas tran dump_m2p2 avg dump from=13u to=23u
meas tran bias_m2p2 avg bias from=13u to=23u
meas tran squarer_input_p2m2 avg squarer_input from=23u to=33u
meas tran k_output_p2m2 avg k_output from=23u to=33u
meas tran replica_p2m2 avg replica from=23u to=33u
meas tran squarer_amplifier_p2m2 avg squarer_amplifier from=23u to=33u
meas tran cell1_p2m2 avg cell1 from=23u to=33u
meas tran cell2_p2m2 avg cell2 from=23u to=33u
meas tran holder_p2m2 avg holder from=23u to=33u
meas tran dump_p2m2 avg dump from=23u to=33u
meas tran bias_p2m2 avg bias from=23u to=33u
meas tran squarer_input_p2p2 avg squarer_input from=33u to=43u
meas tran k_output_p2p2 avg k_output from=33u to=43u
meas tran replica_p2p2 avg replica from=33u to=43u
meas tran squarer_amplifier_p2p2 avg squarer_amplifier from=33u to=43u
meas tran cell1_p2p2 avg cell1 from=33u to=43u
meas tran cell2_p2p2 avg cell2 from=33u to=43u
meas tran holder_p2p2 avg holder from=33u to=43u
meas tran dump_p2p2 avg dump from=33u to=43u
meas tran bias_p2p2 avg bias from=33u to=43u
meas tran squarer_input_0_0 avg squarer_input from=43u to=53u
meas tran k_output_0_0 avg k_output from=43u to=53u
meas tran replica_0_0 avg replica from=43u to=53u
meas tran squarer_amplifier_0_0 avg squarer_amplifier from=43u to=53u
meas tran cell1_0_0 avg cell1 from=43u to=53u
meas tran cell2_0_0 avg cell2 from=43u to=53u
meas tran holder_0_0 avg holder from=43u to=53u
meas tran dump_0_0 avg dump from=43u to=53u
meas tran bias_0_0 avg bias from=43u to=53u
let squarer_input_m2m2_ua = 1e6*squarer_input_m2m2
let k_output_m2m2_ua = 1e6*k_output_m2m2
let replica_m2m2_ua = 1e6*replica_m2m2
let squarer_amplifier_m2m2_ua = 1e6*squarer_amplifier_m2m2
let cell1_m2m2_ua = 1e6*cell1_m2m2
let cell2_m2m2_ua = 1e6*cell2_m2m2
let holder_m2m2_ua = 1e6*holder_m2m2
let dump_m2m2_ua = 1e6*dump_m2m2
let bias_m2m2_ua = 1e6*bias_m2m2
let generator_m2m2_ua = idd_m2m2_ua - squarer_input_m2m2_ua - k_output_m2m2_ua - replica_m2m2_ua - squarer_amplifier_m2m2_ua - cell1_m2m2_ua - cell2_m2m2_ua - holder_m2m2_ua - dump_m2m2_ua - bias_m2m2_ua
let squarer_input_m2p2_ua = 1e6*squarer_input_m2p2
let k_output_m2p2_ua = 1e6*k_output_m2p2
let replica_m2p2_ua = 1e6*replica_m2p2
let squarer_amplifier_m2p2_ua = 1e6*squarer_amplifier_m2p2
let cell1_m2p2_ua = 1e6*cell1_m2p2
let cell2_m2p2_ua = 1e6*cell2_m2p2
let holder_m2p2_ua = 1e6*holder_m2p2
let dump_m2p2_ua = 1e6*dump_m2p2
let bias_m2p2_ua = 1e6*bias_m2p2
let generator_m2p2_ua = idd_m2p2_ua - squarer_input_m2p2_ua - k_output_m2p2_ua - replica_m2p2_ua - squarer_amplifier_m2p2_ua - cell1_m2p2_ua - cell2_m2p2_ua - holder_m2p2_ua - dump_m2p2_ua - bias_m2p2_ua
let squarer_input_p2m2_ua = 1e6*squarer_input_p2m2
let k_output_p2m2_ua = 1e6*k_output_p2m2
let replica_p2m2_ua = 1e6*replica_p2m2
let squarer_amplifier_p2m2_ua = 1e6*squarer_amplifier_p2m2
let cell1_p2m2_ua = 1e6*cell1_p2m2
let cell2_p2m2_ua = 1e6*cell2_p2m2
let holder_p2m2_ua = 1e6*holder_p2m2
let dump_p2m2_ua = 1e6*dump_p2m2
let bias_p2m2_ua = 1e6*bias_p2m2
let generator_p2m2_ua = idd_p2m2_ua - squarer_input_p2m2_ua - k_output_p2m2_ua - replica_p2m2_ua - squarer_amplifier_p2m2_ua - cell1_p2m2_ua - cell2_p2m2_ua - holder_p2m2_ua - dump_p2m2_ua - bias_p2m2_ua
let squarer_input_p2p2_ua = 1e6*squarer_input_p2p2
let k_output_p2p2_ua = 1e6*k_output_p2p2
let replica_p2p2_ua = 1e6*replica_p2p2
let squarer_amplifier_p2p2_ua = 1e6*squarer_amplifier_p2p2
let cell1_p2p2_ua = 1e6*cell1_p2p2
let cell2_p2p2_ua = 1e6*cell2_p2p2
let holder_p2p2_ua = 1e6*holder_p2p2
let dump_p2p2_ua = 1e6*dump_p2p2
let bias_p2p2_ua = 1e6*bias_p2p2
let generator_p2p2_ua = idd_p2p2_ua - squarer_input_p2p2_ua - k_output_p2p2_ua - replica_p2p2_ua - squarer_amplifier_p2p2_ua - cell1_p2p2_ua - cell2_p2p2_ua - holder_p2p2_ua - dump_p2p2_ua - bias_p2p2_ua
let squarer_input_0_0_ua = 1e6*squarer_input_0_0
let k_output_0_0_ua = 1e6*k_output_0_0
let replica_0_0_ua = 1e6*replica_0_0
let squarer_amplifier_0_0_ua = 1e6*squarer_amplifier_0_0
let cell1_0_0_ua = 1e6*cell1_0_0
let cell2_0_0_ua = 1e6*cell2_0_0
let holder_0_0_ua = 1e6*holder_0_0
let dump_0_0_ua = 1e6*dump_0_0
let bias_0_0_ua = 1e6*bias_0_0
let generator_0_0_ua = idd_0_0_ua - squarer_input_0_0_ua - k_output_0_0_ua - replica_0_0_ua - squarer_amplifier_0_0_ua - cell1_0_0_ua - cell2_0_0_ua - holder_0_0_ua - dump_0_0_ua - bias_0_0_ua
print squarer_input_m2m2_ua k_output_m2m2_ua replica_m2m2_ua squarer_amplifier_m2m2_ua cell1_m2m2_ua cell2_m2m2_ua holder_m2m2_ua dump_m2m2_ua bias_m2m2_ua generator_m2m2_ua
print squarer_input_m2p2_ua k_output_m2p2_ua replica_m2p2_ua squarer_amplifier_m2p2_ua cell1_m2p2_ua cell2_m2p2_ua holder_m2p2_ua dump_m2p2_ua bias_m2p2_ua generator_m2p2_ua
print squarer_input_p2m2_ua k_output_p2m2_ua replica_p2m2_ua squarer_amplifier_p2m2_ua cell1_p2m2_ua cell2_p2m2_ua holder_p2m2_ua dump_p2m2_ua bias_p2m2_ua generator_p2m2_ua
print squarer_input_p2p2_ua k_output_p2p2_ua replica_p2p2_ua squarer_amplifier_p2p2_ua cell1_p2p2_ua cell2_p2p2_ua holder_p2p2_ua dump_p2p2_ua bias_p2p2_ua generator_p2p2_ua
print squarer_input_0_0_ua k_output_0_0_ua replica_0_0_ua squarer_amplifier_0_0_ua cell1_0_0_ua cell2_0_0_ua holder_0_0_ua dump_0_0_ua bias_0_0_ua generator_0_0_ua
* the nodes on which the summing node's window rests, over the last tenth of each output phase
meas tran node_in_m2m2_v avg v(xdut.in) from=12.75u to=12995n
meas tran node_squarer_dp_m2m2_v avg v(xdut.xsquarer.dp) from=12.75u to=12995n
meas tran node_cell1_d_m2m2_v avg v(xdut.xcell1.d) from=12.75u to=12995n
meas tran node_cell1_dp_m2m2_v avg v(xdut.xcell1.dp) from=12.75u to=12995n
meas tran node_in_m2p2_v avg v(xdut.in) from=22.75u to=22995n
meas tran node_squarer_dp_m2p2_v avg v(xdut.xsquarer.dp) from=22.75u to=22995n
meas tran node_cell1_d_m2p2_v avg v(xdut.xcell1.d) from=22.75u to=22995n
meas tran node_cell1_dp_m2p2_v avg v(xdut.xcell1.dp) from=22.75u to=22995n
meas tran node_in_p2m2_v avg v(xdut.in) from=32.75u to=32995n
meas tran node_squarer_dp_p2m2_v avg v(xdut.xsquarer.dp) from=32.75u to=32995n
meas tran node_cell1_d_p2m2_v avg v(xdut.xcell1.d) from=32.75u to=32995n
meas tran node_cell1_dp_p2m2_v avg v(xdut.xcell1.dp) from=32.75u to=32995n
meas tran node_in_p2p2_v avg v(xdut.in) from=42.75u to=42995n
meas tran node_squarer_dp_p2p2_v avg v(xdut.xsquarer.dp) from=42.75u to=42995n
meas tran node_cell1_d_p2p2_v avg v(xdut.xcell1.d) from=42.75u to=42995n
meas tran node_cell1_dp_p2p2_v avg v(xdut.xcell1.dp) from=42.75u to=42995n
meas tran node_in_0_0_v avg v(xdut.in) from=52.75u to=52995n
meas tran node_squarer_dp_0_0_v avg v(xdut.xsquarer.dp) from=52.75u to=52995n
meas tran node_cell1_d_0_0_v avg v(xdut.xcell1.d) from=52.75u to=52995n
meas tran node_cell1_dp_0_0_v avg v(xdut.xcell1.dp) from=52.75u to=52995n
print node_in_m2m2_v node_squarer_dp_m2m2_v node_cell1_d_m2m2_v node_cell1_dp_m2m2_v node_in_m2p2_v node_squarer_dp_m2p2_v node_cell1_d_m2p2_v node_cell1_dp_m2p2_v
print node_in_p2m2_v node_squarer_dp_p2m2_v node_cell1_d_p2m2_v node_cell1_dp_p2m2_v node_in_p2p2_v node_squarer_dp_p2p2_v node_cell1_d_p2p2_v node_cell1_dp_p2p2_v node_in_0_0_v node_squarer_dp_0_0_v node_cell1_d_0_0_v node_cell1_dp_0_0_v
* end of branches
rusage totiter traniter
.endc
.end

# Input steering (SKY130)

The steering cell routes the input currents IX and IY into the squarer's input node IN or into a dump node, in the order Ix, 0, Iy, Ix+Iy of the thesis (Accurate Switched-Current Multiplier, section 6.4.3, option 4). An input that is not squared in a phase flows into the dump node, which a class-AB holder keeps at V(IN), so that the input source sees the same voltage whether or not it is used. In phase 2 both inputs flow into the dump node, which then carries up to 4 uA of either sign (design review, finding 20).

## Circuit

Four NMOS switches carry the inputs. IN sits between 0.83 and 1.17 V over the corners and the squarer's input range, where an NMOS switch with its gate at VDD is well on, so no transmission gate is needed. The switches are 0.52/0.5 um, the narrowest that drop at most 50 mV at 4 uA with both ends 0.3 V above the highest V(IN).

| Phase | XS | YS | IN carries | Dump node carries |
|---|---|---|---|---|
| 1 | high | low | Ix | Iy |
| 2 | low | low | 0 | Ix + Iy |
| 3 | low | high | Iy | Ix |
| 4 | high | high | Ix + Iy | 0 |

XSB and YSB are the complements of XS and YS.

The holder is a two-stage amplifier with a class-AB output in the manner of Monticelli's floating control. A PMOS pair (mpi on IN, mpd on the dump node) into an NMOS mirror (mnd, mnm) drives the output gate gn. The floating pair mcp and mcn carries the current of mfp from gp to gn, and sets gp one floating drop above gn, so that both output gates move together. The NMOS output mn sinks and the PMOS output mp sources the dump current. With no dump current, the translinear loops VSG(mp) + VSG(mcp) = VSG(rp1) + VSG(rp2) and VGS(mn) + VGS(mcn) = VGS(rn1) + VGS(rn2) set the standing current of the outputs to their count of units times the reference. Away from zero one output turns off while the other carries the whole dump current, with no limit set by a bias current.

Every current comes from BIASN through one reference sink rps (0.42/16 um, about 35 nA). It feeds the PMOS diodes rp1 and rp2, and rp1 is the unit of the tail mt, the control source mfp, the NMOS reference's feed rns and the output mp. The NMOS diodes rn1 and rn2 set the unit of mfn and mn. The cell therefore needs no bias line beyond the BIASN that the squarer and the memory cell use.

The Miller capacitors ccn and ccp (8 x 8 um each) run from the dump node to gn and gp, and cd (30 x 30 um) holds the dump node to VSS. Ccn and ccp carry about 90 % of a step on the dump node to both output gates before the amplifier acts, so a change of the dump current is taken up at once by the class-AB law. Cd slows the step enough that the amplifier can follow, and takes the switches' injected charge.

Every transistor is a thick-oxide device (nfet_g5v0d10v5, pfet_g5v0d10v5), and the capacitors are MIM (cap_mim_m3_1). Sizes are in designs/sky130/steering.toml, and the predicted operating point, loop and margins of every device at every corner are in doc/sky130/steering_report.md.

## Ports

| Port | Direction | Use |
|---|---|---|
| IX, IY | current input | input currents, -2 to +2 uA, positive into the cell |
| IN | current output | the squarer's input node |
| VDD, VSS | supply | 3.3 V (3.0 to 3.6 V) |
| XS, XSB | input | 3.3 V logic, XS high routes IX into IN, XSB high routes it into the dump node |
| YS, YSB | input | the same for IY |
| BIASN | input | gate voltage of a 1/8 um NMOS at 0.15 uA, shared with the squarer and the memory cell |

The dump node is inner (net dump) and has no port.

## Sizing

`classquare size --kit sky130 --cell steering` takes V(IN) from the sized squarer (designs/sky130/squarer.toml) at every corner and solves the holder on the fitted device model. The switch width comes from the on-resistance at 4 uA. The count of output units is the largest that keeps the standing current under 0.45 uA at every corner, which leaves a tenth of the 0.5 uA budget for the model's error, and gives four units of 1.6/1 um each for mn and mp.

The report gives for every corner the standing current by leg, the offset, the loop gain, the open and closed output resistance, the current that the outputs sink and source with the dump node 0.3 V from IN, the unity-gain frequency, the second pole and the phase margin, and the VDS margin of every device at 0 and +/-4 uA. tests/test_steering.py holds the standing current to 15 % of an ngspice operating point at tt, the output gates to 50 mV and the closed-loop output resistance to 40 %. An AC run of the opened loop at tt gave a unity-gain frequency of 355 kHz and a phase margin of 47 degrees, against 427 kHz and 52 degrees predicted. Its DC loop gain of 6,300 is 1.75 times under the predicted figure, because the fitted gds of the 1 um outputs is low.

## Bench

benches/steering.sp drives the extracted steering cell with the sized squarer as the load (the squarer's own netlist, biased by the bias cell), since a bare diode can't carry the squarer's current (design review, finding 21). The controls are PWL sources at the 400 kHz clock, 2.5 us a phase with 10 ns edges, and the inputs step through all nine combinations of IX and IY at -2, 0 and +2 uA, one multiplication of four phases each. Each input source is clamped by diodes about 1 V either side of V(IN). BIASN, BIASQ and VREF come from the bias cell on an ideal 0.25 uA IBIAS. The deck integrates with the gear method at a 20 ns largest step, which read within 1 % of a 1 ns reference run.

| Figure | Meaning | Row | Limit |
|---|---|---|---|
| dump_mv | largest of the nine combinations' largest \|V(dump) - V(IN)\|, over the whole run | steering_dump_node | at most 300 mV |
| standing_ua | mean VDD current of the cell with both inputs at zero, the last three phases of that combination | steering_standing_current | at most 0.5 uA |
| gap_1 to gap_9 | largest \|V(dump) - V(IN)\| in each combination (V), in the order (-2, -2), (-2, 0) ... (+2, +2) | | |

The bench includes both the steering and the squarer netlists, and signoff replaces each with its own extraction (its runs name both cells), so the rows are judged on the extracted layouts of both.

## Results

The figures below were made at commit c85a755 by `signoff sim signoff/multiplier_sky130.toml steering` on the extracted netlists and with `--schematic` on the schematic. `signoff run signoff/multiplier_sky130.toml` at the same commit judged both rows met with the same extracted figures. One corner took 2.2 to 3.1 s in ngspice on one core.

| Figure | Netlist | tt | ss at 125 C | ff at -40 C |
|---|---|---|---|---|
| dump_mv (mV) | extracted | 178.2 | 233.4 | 144.0 |
| dump_mv (mV) | schematic | 150.4 | 198.3 | 118.1 |
| standing_ua (uA) | extracted | 0.401 | 0.392 | 0.439 |
| standing_ua (uA) | schematic | 0.400 | 0.392 | 0.437 |

With BIASN, BIASQ and VREF from the extracted bias cell (the same command with the bias sizing and templates of commit 43b288e), dump_mv reads 177.6, 226.9 and 149.9 mV and standing_ua 0.401, 0.413 and 0.398 uA at tt, ss at 125 C and ff at -40 C.

The largest gap comes at the phase edges, where one input moves between IN and the dump node and the two nodes step apart: IN by the squarer's own input resistance, the dump node by the class-AB law until the amplifier restores it within about 1 us. With the phases settled the dump node is within 15 mV of IN. The extracted cell reads higher than the schematic because the wiring loads the output gates.

Outside the locked corners, `--at vdd=3.0,3.6` gave 141.9 to 234.1 mV and 0.381 to 0.456 uA, and `--corner ss_hot,ff_cold --at temp=-40,125` gave 144.0 to 233.4 mV and 0.323 to 0.475 uA. The standing current is highest with ff devices, hot and at 3.6 V, which the crossings must still check against the 0.5 uA limit. These are a first look at the crossings, which stay open in signoff/pending until the whole multiplier is run.

The cell is 44.36 um wide and 69.03 um high (3,062 um2, the figure steering.area_um2 of `signoff run signoff/multiplier_sky130.toml --only drc,lvs,pex` at the same commit), where drc, lvs and pex pass. It is drawn by the shared row generator (classquare/layout/rows.py): the outputs, the class-AB control and the references stand in the lower pair of rows, the switches and the amplifier in the upper pair, and the capacitors above them, joined to the rows by metal3 columns.

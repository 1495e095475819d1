# Bias cell (SKY130)

The bias cell makes every bias line of the multiplier from IBIAS, the block's one external reference of 0.25 uA. It gives the squarer its bias device's gate (BIASQ) and the voltage under its held node (VREF), the amplifier loads of the squarer, the steering cell, the memory cells and the phase generator's ramps their gates (BIASN, BIASP), and each memory cell instance its own reference gates (REFN1, REFP1, REFN2, REFP2). Every device is a thick-oxide transistor (nfet_g5v0d10v5, pfet_g5v0d10v5), with one MIM capacitor (cap_mim_m3_1), so no line comes from a resistor or an ideal source.

## Circuit

IBIAS flows out of the cell through the BIASQ diode dq, a PMOS of mb's length. The squarer's bias device mb, on BIASQ, therefore takes its current straight from the reference, with one mirror between them. The pass device ps, its gate on VSS, carries IBIAS from BIASQ to the IBIAS pin, so that the pin and the line are separate nets.

A PMOS feed pfm of BIASQ's length sets BIASN, the NMOS master, on a diode nm made of two units of the NMOS feed. The feeds on BIASN (nsp, nsr1, nsr2, nsv) are units of that diode, so each of their currents is a ratio of counts. They feed PMOS diodes for BIASP and for REFP1 and REFP2, each of the length of the device that it drives. REFN1 and REFN2 are diodes of mrn's size, each on one PMOS feed of BIASP's length.

VREF is VDD less one VGS of vn and one VSG of vp. vn is an NMOS diode in an isolated p-well, its bulk on its source. vp runs at the current density of the squarer's holder mhs, with its bulk on VDD, so that it replicates mhs. The holder puts the squarer's node at VREF plus one VSG of mhs, which is therefore VDD less VGS(vn): the node rides VDD, and the margins of the mirror input mi and of mhs stay nearly constant from 3.0 to 3.6 V (design review, finding 27). The MIM capacitor cv holds VREF to VDD.

Sizes are in designs/sky130/bias.toml, written by `classquare size --kit sky130 --cell bias`, and the design report is doc/sky130/bias_report.md. The sizing reads the squarer's io and held node from designs/sky130/squarer.toml as targets, and each fed device's length and width from the squarer's and the memory cell's sizing files. The rendered bias netlist reads bias.toml alone, so a change to mb shows in the squarer's current and is not followed by the diode (finding 25). After the squarer is sized again, `classquare size --cell bias` must be run again.

## Ports

| Port | Direction | Line and its load in the multiplier |
|---|---|---|
| IBIAS | current out | 0.25 uA sunk by the external source |
| VDD, VSS | supply | 3.3 V (3.0 to 3.6 V) |
| BIASQ | output | gate of the squarer's mb, 0.41 uA (io/4 for io = 1.65 uA) |
| BIASN | output | gates of the 1/8 um amplifier loads (0.15 uA each) in the squarer and the memory cells, the steering cell's reference sink and the generator's ramp sinks |
| BIASP | output | gates of the 1/8 um amplifier loads of the memory cells (0.15 uA each) |
| VREF | output | gate of the squarer's mhs; the squarer's node sits at VDD less VGS(vn) |
| REFN1, REFN2 | output | gate of mrn in memory cell 1 and 2 |
| REFP1, REFP2 | output | gate of mrp in memory cell 1 and 2 |

## Sizing

The hand equations on the fitted device model give each diode's first width. The model scales the fitted width nearest to a device's, and it reads mirrors between unlike geometries up to about 25 % apart (a 0.67/4 um PMOS diode against a 2.2/4 um mb, narrow feeds against 1 um loads). The sizing therefore trims the diodes of BIASQ, BIASN, BIASP, REFP1 and REFP2 in ngspice at tt until each load carries its target within 1 % or one width step, adding a feed unit where a diode would fall under the kit's least width. It then measures the net references at the four kit corners and raises the REFP targets until the least of them keeps the reference budget's figure. vn's width and length are chosen by the equations so that the squarer's node sits at its held node (2.40 V) at tt and 3.3 V, and the squarer's node window is checked at every kit corner at 3.0, 3.3 and 3.6 V.

The window needs mi's VSD at least its VDSAT and 100 mV, mhs's VSD at least its VDSAT and 100 mV, and the node at least 1.9 V, the floor of the squarer's law. With an ideal memory and the node held, the squarer's non-linearity at the five cases of its gate was at most 0.25 % with the node at 1.9 V, 0.18 % at 2.0 V and 0.11 % at 2.36 V, and the node above 2.5 V at 3.0 V drove mi out of saturation (a sweep of the held node in the squarer's sizing deck during this work).

## Reference budget

classquare/references.py gives each memory instance its net reference, REFP less REFN. From the squarer's law at every corner, cell 1 writes +1.74 to +2.11 uA and cell 2 writes -0.18 to 0 uA (the squarer of the supply issue; +2.40 to +2.68 and -0.136 to 0 uA with the earlier one). Each instance gets the least net reference, in steps of 0.05 uA, that keeps its memory transistor 15 % above cut-off (its least current at least 15 % of its largest), every device of the cell 100 mV from saturation, and the gate settled: seven time constants of C1 and C2 within the generator's shortest first sub-phase (1.301 us, extracted) and five of C1 within its shortest S2 lead (0.823 us). Cell 1 needs none. For cell 2 the settling rule gives 1.70 uA with the squarer of the supply issue (1.65 uA with the earlier sizing).

Cell 2's write is then run in a transient of the assembled cells from RESET_N at ss, 125 C and 45 % duty, stepping the net reference down from the rule's figure. The first flagged product must agree with the same point repeated within 0.5 nA, and every product must stay within 0.4 nA (half the memory's planned 0.8 nA) of the run at the rule's figure. The table in the design report gives every step. The write alone would allow 1.25 uA, where the first product after reset reads 0.34 nA off, but at that reference the cascode mc of cell 2 keeps only 61 mV at ss and -40 C. mc's margin needs 1.70 uA there, so cell 2's net reference stays at 1.70 uA, and REFP2 is trimmed so that the net is at least that at every kit corner.

## Supply and mismatch

The cell draws 1.12 uA at tt (IBIAS included) and 1.14 uA at ff and -40 C in ngspice, and its row bias_supply holds it to 1.25 uA. The multiplier's supply table (classquare/supply.py) takes the cell's current and its lines from an ngspice operating point of the bias bench at each case.

Each leg's mismatch moves its line. The design report gives the sigma of every line's voltage over 200 samples of the kit's mismatch models, the sigma that it gives its load's current, and the block supply that moves by three sigma. BIASQ's diode carries IBIAS itself, with no feed chain, and has mb's density, so it cannot be scaled further, and its three-sigma spread of about 0.78 uA (1.24 uA with the earlier squarer) is over the 0.3 uA allowed (classquare:biasq_mismatch in signoff/pending). A separate BIASQ leg of mb's full size behind the feed chain would cost mb's current again and match no better, because the chain's own mismatch adds to the diode's. mb's own mismatch moves Io by as much again, so the lever is mb's geometry in the squarer's next sizing.

## Bench

benches/bias.sp runs the cell on an ideal 0.25 uA IBIAS, with the sized squarer on BIASQ, BIASN and VREF at zero input, and each other line loaded by a device of the size that it drives in the multiplier (build/sky130/netlist/bias_loads.spice, rendered from the memory cell's and the squarer's sizing files). It prints the cell's VDD current (idd_ua), each line's current, the squarer's io, VREF, the node, and the node's margins: mi's VSD over its need, mhs's VSD over its need, the node over the 1.9 V floor, and the least of the three (node_margin_mv). The needs are the largest VDSAT of mi and mhs by the equations over the kit's corners and supplies, plus 100 mV.

| Row | Figure | Limit | Where |
|---|---|---|---|
| bias_supply | bias.idd_ua | at most 1.25 uA | locked corners |
| bias_node_window | bias.node_margin_mv | at least 0 | locked corners at 3.0, 3.3 and 3.6 V |
| bias_node_window_cold | bias.node_margin_mv | at least 0 | ss at -40 C, 3.0 to 3.6 V |
| bias_node_window_fast_hot | bias.node_margin_mv | at least 0 | ff at 125 C, 3.0 to 3.6 V |

## Results

The rows below were measured by `make signoff` on the extracted cells (the squarer and the bias cell both extracted) with the cells and sizings of commit d385321 (the squarer sized again for the supply, io = 1.65 uA, doc/multiplier.md). The bench is a DC operating point, so the schematic and the extracted cell give the same figures to the fourth digit. The crossings were last run by `signoff sim signoff/multiplier_sky130.toml bias --schematic` at commit 43b288e, with the earlier sizing, and were not run again.

| Row | tt | ss at 125 C | ff at -40 C | Other cases |
|---|---|---|---|---|
| bias_supply (uA) | 1.123 | 1.115 | 1.139 | |
| bias_node_window, least over 3.0 to 3.6 V (mV) | 145.6 | 166.6 | 119.6 | |
| bias_node_window_cold, ss at -40 C (mV) | | | | 104.0 at 3.0 V |
| bias_node_window_fast_hot, ff at 125 C (mV) | | | | 104.8 at 3.0 V |

The squarer's node at 3.3 V is 2.380 V at tt, 2.451 V at ss and 125 C and 2.337 V at ff and -40 C, against the 2.40 V that its sizing holds. At tt its io on the real lines is 1.675 uA, 1.5 % over the sizing's 1.65 uA (1.593 to 1.762 uA over the locked corners). REFP2 carries 1.93 uA at tt, 2.10 uA at ss and 125 C and 1.78 uA at ff and -40 C, so cell 2's net reference keeps the budget's 1.70 uA. The squarer's gate rows, measured with its BIASQ, BIASN and VREF from the extracted bias cell in the same run, stayed inside their limits: squarer_nonlinearity 0.147 to 0.347 %, squarer_nonlinearity_cold 0.327 and 0.225 %, squarer_full_scale 315 to 344 nA.

## Layout

The layout is drawn by classquare/layout/bias.py from the shared row generator, with vn in an isolated p-well over deep n-well beside the rows and cv over the VDD rail. Every port is labelled. Its area is bias.area_um2 of the same signoff run, 1,280 um2, with 177 fF of extracted wiring; drc, lvs (22 devices and 11 ports) and pex pass.

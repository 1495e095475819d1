# Output path (SKY130)

The output cell connects the summing node SUM of the multiplier to IOUT in the output phase, and connects the IO of memory cell 2 (MEM2) to SUM only in cell 2's two phases (Accurate Switched-Current Multiplier, section 6.4.1 and figure 41). Without the second gate, cell 2 would stay on SUM in the output phase and the product would read f(x+y) - f(y). The path has no mirror and no standing bias, because the product has either sign and a bias's mismatch would appear as output offset.

## Circuit

Each gate is a transmission gate of thick-oxide devices (nfet_g5v0d10v5, pfet_g5v0d10v5), driven by 3.3 V logic from the phase generator. The output gate is mon and mop, and the cell 2 gate is m2n and m2p. All four nodes that the gates join sit near VOUT (1.3 V, the memory cell's read load), inside the summing node's window of 1.1 to 1.7 V. There the NMOS half carries most of the on-conductance, and the PMOS half adds to it towards the top of the window.

The gates are sized from the fitted device model. The on-resistance of each gate, 1/(gds of the NMOS half + gds of the PMOS half) at zero VDS, is computed at VOUT and at both edges of the window at every corner, and the least total width that keeps it at half of the 33 kOhm limit is chosen, because a smaller gate injects less charge into SUM. The margin of two covers the model, whose gds was fitted where the devices saturate and which read the on-resistance a fifth to a quarter low against the bench (8.0 against 9.93 kOhm at tt, 12.0 against 15.97 kOhm at ss and 125 C). Every device came out at the least size, 0.42/0.5 um, with a predicted worst on-resistance of 13.4 kOhm (ss at 125 C, 1.7 V). Sizes are in designs/sky130/output.toml and the predicted figures in doc/sky130/output_report.md.

## Ports

| Port | Direction | Use |
|---|---|---|
| SUM | current | the summing node of the two memory cells and the squarer's k output |
| IOUT | current | the multiplier's output, into a load held at VOUT |
| MEM2 | current | IO of memory cell 2 |
| VDD, VSS | supply | 3.3 V (3.0 to 3.6 V) |
| OE, OEB | input | output gate, 3.3 V logic, OE high and OEB low in the output phase |
| G2, G2B | input | cell 2 gate, 3.3 V logic, G2 high and G2B low in cell 2's two phases |

## Layout

The cell is drawn by the shared row generator (classquare/layout/rows.py) as one pair of rows: the PMOS row over its VDD rail at the bottom, a routing channel, and the NMOS row under its VSS rail at the top. The two halves of each gate stand one above the other. Every net has a metal2 track in the channel, assigned by the left-edge rule, and every port is labelled on its track at the nearer side of the cell, VDD and VSS on their rails.

## Bench

benches/output.sp holds SUM at VOUT through an ammeter and steps the far end of each gate in turn, with the other gate's far end at VOUT. With both gates open, it steps the far end 0.5 V above and below VOUT and reports the larger current out of SUM as leak_out_na and leak_g2_na. It then closes one gate at a time and reports the slope over 10 mV either side of VOUT as ron_out_kohm and ron_g2_kohm. The current out of SUM includes the junctions on SUM, which is why both leakage figures agree.

| Row | Figure | Limit |
|---|---|---|
| output_leakage | leak_out_na | at most 0.2 nA, a hundredth of the 20 nA offset limit |
| output_cell2_leakage | leak_g2_na | at most 0.2 nA |
| output_on_resistance | ron_out_kohm | at most 33 kOhm, so that 0.3 uA drops at most 10 mV |
| output_cell2_on_resistance | ron_g2_kohm | at most 33 kOhm |

## Results

The figures below come from the extracted layout, by `signoff sim signoff/multiplier_sky130.toml output` at commit 89af500. Both gates are drawn alike, so each pair of figures agrees.

| Figure | tt | ss at 125 C | ff at -40 C |
|---|---|---|---|
| leak_out_na, leak_g2_na | 1.2e-7 nA | 0.0065 nA | 4.3e-9 nA |
| ron_out_kohm, ron_g2_kohm | 9.93 kOhm | 15.97 kOhm | 6.65 kOhm |

The kit's models give the open gates almost no channel or junction leakage at these voltages, so the leakage figures lie far under their rows and mainly show that each gate opens. The configuration's bench entry lists them in as_printed, because signoff otherwise takes such small values for a missing unit prefix. drc, lvs and pex pass in `signoff run signoff/multiplier_sky130.toml --only drc,lvs,pex` at the same commit, and the cell measures 32.29 um2 (output.area_um2).

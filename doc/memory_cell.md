# SI memory cell (SKY130)

The memory cell stores a current on the gate of an NMOS memory transistor and gives it back in a later phase. It follows the accurate memory cell of the thesis (Accurate Switched-Current Multiplier, section 3.4.3) with the internal reference of its section 6.4 and the second memory cell of appendix VIII. On SKY130 the squarer is NMOS, so the memory transistor is NMOS as well. The cell is used twice in the multiplier and again in the compute-in-memory column.

## Circuit

The memory transistor mm sinks the current at IO through the cascode mc. The amplifier ma holds mm's drain (net d) at its own VGS and drives the cascode's gate (net fb), so the output resistance is raised by the loop gain and mm stays saturated over the whole range. A PMOS source reference mrp feeds IO through its own regulated cascode (mrc, mra), so the cell can store a current of either sign. An NMOS sink reference mrn beside mm takes a constant share of the current, so that mm carries less of it.

In a write phase switch S1 connects IO to mm's gate (net g), and the cell settles to the written current plus the references. The dummy switch S2, of the same size as S1, connects C2 to the gate. S2 opens first, S1 opens after the gate has settled again, and S2 then closes. The charge that S1 leaves on the gate is taken back by S2's channel as it forms, half from C1 and half from C2. In the read phase the gate is held on C1 and C2 in parallel, and the cell gives back the written current at IO.

Every transistor is a thick-oxide device (nfet_g5v0d10v5, pfet_g5v0d10v5), and C1 and C2 are MIM capacitors (cap_mim_m3_1). Sizes are in designs/sky130/memory_cell.toml, and the predicted operating point of every device at every corner is in doc/sky130/memory_cell_report.md.

## Ports

| Port | Direction | Use |
|---|---|---|
| IO | current | written current in, read current out; positive into the cell |
| VDD, VSS | supply | 3.3 V (3.0 to 3.6 V) |
| PH1 | input | gate of S1, 3.3 V logic, high while writing |
| PH2 | input | gate of the dummy switch S2, 3.3 V logic, low from just before S1 opens until just after |
| BIASP | input | gate voltage of the PMOS load of the cascode amplifier (0.15 uA) |
| BIASN | input | gate voltage of the NMOS load of the reference's cascode amplifier (0.15 uA) |
| REFP | input | gate voltage of the source reference |
| REFN | input | gate voltage of the sink reference |

Each reference has its own port so that each instance can be given its own current. The memory bench sets the source reference to 4 uA and the sink reference to 0.25 uA, so the memory transistor carries 1.75 to 5.75 uA for written currents of +2 and -2 uA. In the multiplier the two instances get other currents (classquare:reference_budget in signoff/pending).

## Timing

A write phase is one 2.5 us period of the 400 kHz clock, timed by the phase generator (doc/phases.md). S1 closes just after the phase starts, S2 opens after the generator's S2 delay once CLK has fallen, S1 opens as the next phase starts, and S2 closes after the generator's late clock. C1 and C2 settle together from S1 closing to S2 opening, in seven time constants, and C1 alone in S2's lead over S1, in five, each at the smallest memory current, the worst corner and the corner's MIM density. The sizing holds these within 1.4 us and 0.6 us, and the design report prints what the cell needs (1.20 us and 0.468 us at ss and 125 C), which the generator's rows are held to. Edges are 10 ns. While RESET_N is low and until the generator starts, S1 and S2 are held closed, so the cell sits on its node as a diode with its gate settled.

## Bench

benches/memory.sp writes +2 uA, reads it at the end of the next phase, writes -2 uA and reads that. The read load is held at 1.3 V through a switched conductance. It prints read_pos, read_neg and error_pct, the larger of the two errors over 2 uA in percent, offset included. The bias lines come from diodes of the size of the devices that they feed, fed by ideal currents (build/sky130/netlist/memory_bias.spice, rendered from templates/sky130/memory_bias.spice.j2). These diodes stay although the other benches take their lines from the bias cell, because this bench characterises the cell at +2 and -2 uA, which neither instance carries in the multiplier. The bias cell's reference lines are sized for each instance's own currents (REFN1 and REFP1 for cell 1, REFN2 and REFP2 for cell 2), so neither pair fits this bench.

## Results

The figures below are error_pct, the memory error in percent, against the limit of 0.5 %, with C1 of 16 x 16 um and C2 of 15 x 15 um at the generator's edges. They were made with the memory bench of commit dbebfbc by `signoff sim signoff/multiplier_sky130.toml memory`, on the extracted layout and with `--schematic`, with benches/memory.sp at the repaired generator's extracted edges at ss, 125 C and 45 % duty (S1 closes 117 ns after the edge, 14 ns later than before the repair, and S2 opens 1.422 us after it).

| Netlist | tt | ss at 125 C | ff at -40 C | 30 samples at tt |
|---|---|---|---|---|
| extracted | 0.190 % | 0.121 % | 0.272 % | 0.176 to 0.210 % |
| schematic | 0.134 % | 0.071 % | 0.266 % | 0.116 to 0.150 % |

The bench's largest step is 1.9 ns. At the 2 ns of its output step, one mismatch sample at these edges ended a rounding error short of the stop time and ngspice failed on the vanishing last step, which voids the run. At the edges of the generator before its repair (commit 8b913cb) the extracted cell gave 0.121 to 0.285 % at the corners and 0.174 to 0.206 % over the samples. Before C2 was cut from 22 x 22 um to 15 x 15 um for the generator's sub-phases, the extracted cell gave 0.082 to 0.195 % at the locked corners (commit 96d998a). The crossings had a first look at that commit only: `--samples 0 --at vdd=3.0,3.6` on the extracted cell gave 0.084 to 0.249 %, the worst at ff, -40 C and 3.6 V, and `--corner ss_hot,ff_cold --at temp=-40,125` gave 0.082 to 0.195 %. They stay open in signoff/pending until the whole multiplier is run.

The cell's area is memory_cell.area_um2 of the signoff run (1,383 um2 at commit e4e396d). Its layout has the NMOS row above a routing channel and the PMOS row below it, with C1 and C2 above the NMOS row. The held gate g and the node x are routed outside the channel, and a VSS shield runs along its top, because the phase lines coupled into g when they shared it.

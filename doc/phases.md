# Four-phase generator (SKY130)

The phase generator runs the multiplier from one 400 kHz clock. One phase is one clock period, and one multiplication takes four. It drives the two memory cells' switches, cell 2's gate and the output gate in the output cell, and the four steering switches, in the schedule of the thesis (Accurate Switched-Current Multiplier, sections 6.4.1 and 6.5, figures 41 and 47). The kit's standard cells are 1.8 V devices, so the generator is static CMOS of thick-oxide transistors only (nfet_g5v0d10v5, pfet_g5v0d10v5), with two MIM capacitors in its delays. Sizes are in designs/sky130/phases.toml and the predicted delays in doc/sky130/phases_report.md.

## Circuit

A two-bit Johnson counter (flip-flops fa and fb, states 00, 10, 11, 01 for phases 1 to 4) steps on a late clock. The late clock is CLK delayed by a ramp: a MIM capacitor precharged to VDD is taken down by a sink on BIASN when CLK rises, and the ramp trips when its sense PMOS turns on. A dynamic node behind the sense device turns on a hold device that pulls the ramp down, so the receiver's input moves fast and draws little current. The S2 delay is the same ramp with a smaller sink, started when CLK falls in the three write phases. It idles in phase 4 to save its recharge. Each ramp stops where it trips, because a device in series opens once the receiver has switched, so the precharge restores only the swing and not the whole supply.

The flip-flops' slaves open on pre (CLK high and the late clock high), and their masters on open, which rises only once CLK is low and pre has fallen. The two windows never meet, so a skew between a clock and its complement can't let a new state race through both latches.

Cell 1 writes in phases 1 and 3, cell 2 in phase 2, and the output is read in phase 4. A kill window from CLK's rising edge to a little after the late clock's edge holds every memory switch and the output gate open, so S1 opens as CLK rises and the next switch closes only after the late clock. Cell 2's gate and the steering come from the counter, which moves on the late clock, so they change only after S1 has opened. S2 opens the S2 delay after CLK falls and closes after the late clock, once S1 has opened. Because each delay is a capacitance, a voltage and a current set by BIASN, it tracks the bias and not the logic's speed.

RESET_N holds the counter in phase 4 with the output gate and VALID low. The first late-clock edge after RESET_N rises starts phase 1. RESET_N must rise while CLK is low.

The input order is a parameter of the sizing (`order`, the option of the thesis's Table 4, default 4: Ix, 0, Iy, Ix+Iy). It chooses which counter bit drives XS and YS. The memory switches and the gates have the same schedule in every order.

## Ports

| Port | Direction | Use |
|---|---|---|
| CLK | input | 400 kHz, 3.3 V swing, 10 ns edges, 45 to 55 % duty |
| RESET_N | input | low holds the generator in phase 4; must rise while CLK is low |
| VDD, VSS | supply | 3.3 V |
| BIASN | input | gate of a 1/8 um NMOS at 0.15 uA, the line that feeds the amplifiers' loads; it sets the delays |
| S1A, S2A | output | memory cell 1's PH1 and PH2 |
| S1B, S2B | output | memory cell 2's PH1 and PH2 |
| G2, G2B | output | cell 2's gate in the output cell, high in phases 2 and 3 |
| OE, OEB | output | the output gate, high in phase 4 |
| XS, XSB | output | IX into the squarer (XS high) or into the dump, phases 1 and 4 in order 4 |
| YS, YSB | output | IY into the squarer (YS high) or into the dump, phases 3 and 4 in order 4 |
| VALID | output | high while IOUT holds the product, in phase 4 |

## Timing

Edges are given from the CLK rising edge that starts the phase, at VDD/2, as read at tt and 45 % duty from `signoff sim signoff/multiplier_sky130.toml phases --schematic` at commit 6e5f293. The kill window ends 61 ns after the edge there, and the least gaps of the gap row are 42 ns at ff and -40 C and up to 70 ns at ss and 125 C.

| Phase | At the rising edge (+1 ns) | After the kill window (+61 ns) | After CLK falls (+1.125 us) and the S2 delay |
|---|---|---|---|
| 1 (Ix) | OE, VALID fall | S1A rises, YS falls | S2A falls at +1.40 us |
| 2 (0) | S1A falls | S2A rises, S1B rises, G2 rises, XS falls | S2B falls at +1.40 us |
| 3 (Iy) | S1B falls | S2B rises, S1A rises, YS rises | S2A falls at +1.40 us |
| 4 (Ix+Iy) | S1A falls | S2A rises, OE and VALID rise, G2 falls, XS rises | none, the S2 delay idles |

The memory cell needs seven time constants of C1 and C2 from S1 closing to S2 opening, and five of C1 in S2's lead over S1, at its worst corner and smallest current (1.20 us and 0.468 us, doc/sky130/memory_cell_report.md). The design report gives the window that these leave for the S2 delay over the duty range.

## Bench

benches/phases.sp runs two multiplications after RESET_N, with each output loaded by the gate it drives (from the sizing files of the memory, output and steering cells) plus 5 fF of wiring, an estimate. BIASN comes from a diode fed by an ideal 0.15 uA (build/sky130/netlist/phases_bias.spice). It reads the edges of the second multiplication and prints:

| Figure | Meaning | Row |
|---|---|---|
| gap_ns | least gap between S1 of the two cells, S1A and the output gate, S1 opening and S2 closing, and S1 opening and a steering edge | at least 20 ns |
| first_us, first_margin_ns | least time from S1 closing to S2 opening in the three writes, and that less first_need_us | margin at least 0 |
| lead_us, lead_margin_ns | least lead of S2 opening over S1 opening, and that less lead_need_us | margin at least 0 |
| g2_ns | least time from a G2 edge to the S1A edges around it | at least 20 ns |
| valid_phases | clock periods between VALID's rising edges | exactly 4 |
| idd_ua | the generator's VDD current over the second multiplication | at most 0.2 uA |

Every row is run at 45 and 55 % duty at the three locked corners. The bench reads edges as written for order 4.

## Results

The figures below are from `signoff sim signoff/multiplier_sky130.toml phases --schematic` at commit 6e5f293, over the three corners and both duties.

| Row | Limit | Worst | Where |
|---|---|---|---|
| phases_gap | at least 20 ns | 42.4 ns | ff_cold, 55 % |
| phases_first_subphase | at least 0 | 106 ns | ff_cold, 45 % |
| phases_s2_lead | at least 0 | 379 ns | tt, 55 % |
| phases_cell2_gate | at least 20 ns | 42.5 ns | ff_cold, 55 % |
| phases_count | exactly 4 | 4 | every run |
| phases_supply | at most 0.2 uA | 0.185 uA | ss_hot, 45 % (0.179 to 0.185 uA) |

On the extracted layout (`signoff run signoff/multiplier_sky130.toml` and then `signoff sim signoff/multiplier_sky130.toml phases`, at commit 6e5f293) every row but the supply is met:

| Row | Worst | Where |
|---|---|---|
| phases_gap | 61.4 ns | ff_cold, 55 % |
| phases_first_subphase | 50.7 ns | ss_hot, 45 % |
| phases_s2_lead | 408 ns | tt, 55 % |
| phases_cell2_gate | 62.1 ns | ff_cold, 55 % |
| phases_count | 4 | every run |
| phases_supply | 0.671 uA | ss_hot, 45 % (0.656 to 0.671 uA) |

The extracted cell carries 406 fF of wiring, much of it on nets that switch every period (pre 29 fF, open 17 fF, kill 14 fF), which is what lifts the supply from 0.18 uA to 0.67 uA. On the extracted cell the first sub-phase is shortest at ss and 125 C, not at ff and -40 C as on the schematic, because the late clock is slower there.

About two thirds of the generator's current is its own switching every period (the two clocks, the ramps and the flip-flops' clock lines), not its loads. The attempts on the supply row are listed in signoff/pending.

## Layout

classquare/layout/phases.py draws the cell on the shared row code (classquare/layout/rows.py). The gates are chained by the nets that they share, starting from the late clock's ramp, and split into three, five or seven pairs of rows. Each ramp is kept with its receiver as one group, and both ramps hold the top pair, under their MIM capacitors on the VSS rail. The count, single-gate moves and the order of the pairs below are chosen by an estimate of the wiring. Columns of signal nets stand among the rows near their tracks, each capacitor just left of its own net's column, and only the rails' columns stand beyond the rows. The ramp nodes (tl_r, tl_x, tl_q, dl_r, dl_x, dl_q) and BIASN keep a free track and a free column slot from every other signal.

The table is from the extraction at commit 6e5f293. The extracted wiring can be read with `python -m classquare.wiring build/signoff/multiplier_sky130/netlists/phases.spice tl_r dl_r BIASN`, which gives the total and each net's capacitance by the net at its far side.

| Net | Wiring | Largest coupling to a switching net |
|---|---|---|
| all | 406 fF | |
| tl_r | 5.2 fF, 2.8 fF of it to VSS | ck, 0.7 fF |
| dl_r | 5.4 fF, 3.0 fF of it to VSS | dlyb, 0.9 fF |
| dl_q | 5.7 fF | dlyb, 1.6 fF |
| BIASN | 11.2 fF, 7.8 fF of it to VSS | pre, 1.1 fF |

The top pair is as long as both ramps with their receivers (about 46 um, 16 um of it the S2 ramp's sink), which sets the cell's width. Much of the remaining wiring is the metal1 between each device and its track, the counter outputs' tracks and columns across the cell, and the ports' tracks out to the cell's sides.


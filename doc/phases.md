# Four-phase generator (SKY130)

The phase generator runs the multiplier from one 400 kHz clock. One phase is one clock period, and one multiplication takes four. It drives the two memory cells' switches, cell 2's gate and the output gate in the output cell, and the four steering switches, in the schedule of the thesis (Accurate Switched-Current Multiplier, sections 6.4.1 and 6.5, figures 41 and 47). The kit's standard cells are 1.8 V devices, so the generator is static CMOS of thick-oxide transistors only (nfet_g5v0d10v5, pfet_g5v0d10v5), with two MIM capacitors in its delays. Sizes are in designs/sky130/phases.toml and the predicted delays in doc/sky130/phases_report.md.

## Circuit

A two-bit Johnson counter (flip-flops fa and fb, states 00, 10, 11, 01 for phases 1 to 4) steps on a late clock. The late clock is CLK delayed by a ramp: a MIM capacitor precharged to VDD is taken down by a sink on BIASN when CLK rises, and the ramp trips when its sense PMOS turns on. A dynamic node behind the sense device turns on a hold device that pulls the ramp down, so the receiver's input moves fast and draws little current. The S2 delay is the same ramp with a smaller sink, started when CLK falls in the three write phases. It idles in phase 4 to save its recharge. Each ramp stops where it trips, because a device in series opens once the receiver has switched, so the precharge restores only the swing and not the whole supply.

The flip-flops' slaves open on pre (CLK high and the late clock high), and their masters on open, which rises only once CLK is low and pre has fallen. The two windows never meet, so a skew between a clock and its complement can't let a new state race through both latches.

Cell 1 writes in phases 1 and 3, cell 2 in phase 2, and the output is read in phase 4. A kill window holds every memory switch and the output gate open from CLK's rising edge until the counter's new state has been decoded, so S1 opens as CLK rises and the next switch closes only after the late clock and the decode. The window ends four inverters after the late clock, and each of those stages is slow (a 0.42/4 um device) on the edge that ends the window and fast on the other. The window therefore ends 2.3 to 5.1 ns after the decode has settled on the schematic and 4.4 to 9.7 ns after it on the extracted layout (Results), and it tracks the decode over the corners, because both are delays of the same logic. Cell 1's decode (w1b) settles last in every step, so the margin is measured from it. Cell 2's gate and the steering come from the counter, which moves on the late clock, so they change only after S1 has opened.

S2 opens the S2 delay after CLK falls, but only while its own cell's S1 is closed, and it then holds itself open until the late clock, which is after S1 has opened. It is a set-reset gate (S1 sets, the end of the S2 delay enables, the late clock resets), so no S2 follows the counter's decode while the count moves. An earlier S2 took the decode directly and relied on the late clock ending the S2 delay before the decode changed, one gate against five. Because each delay is a capacitance, a voltage and a current set by BIASN, it tracks the bias and not the logic's speed.

RESET_N holds the counter in phase 4. From reset until the first kill window after RESET_N rises, a start latch (idle) closes S1 of both memory cells and cell 2's gate, holds both S2 closed and the S2 delay idle, and holds the output gate and VALID low. Both cells then sit on SUM as diodes with their gates settled, so the three writes of the first product start from settled gates and VALID flags that product. Left open, the gates fell to about 0.27 V and the first product read about 3 nA wrong (design review, finding 24). The first kill window after RESET_N rises opens the switches as at any phase's start and starts phase 1. RESET_N must rise while CLK is low.

The input order is a parameter of the sizing (`order`, the option of the thesis's Table 4, default 4: Ix, 0, Iy, Ix+Iy). It chooses which counter bit drives XS and YS. The memory switches and the gates have the same schedule in every order.

## Ports

| Port | Direction | Use |
|---|---|---|
| CLK | input | 400 kHz, 3.3 V swing, 10 ns edges, 45 to 55 % duty |
| RESET_N | input | low holds the generator in phase 4 with both cells' S1 and cell 2's gate closed; must rise while CLK is low |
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

Edges are given from the CLK rising edge that starts the phase, at VDD/2, as read at tt and 45 % duty from `signoff sim signoff/multiplier_sky130.toml phases --schematic` at commit 894d95b. The late clock comes 61 ns after the edge there and the kill window ends 65 ns after it, 3.4 ns after cell 1's decode has settled.

| Phase | At the rising edge (+2 ns) | After the late clock (+61 ns) | After the kill window (+65 ns) | After CLK falls (+1.125 us) and the S2 delay |
|---|---|---|---|---|
| 1 (Ix) | OE, VALID fall | YS falls | S1A rises | S2A falls at +1.405 us |
| 2 (0) | S1A falls | S2A rises, G2 rises, XS falls | S1B rises | S2B falls at +1.404 us |
| 3 (Iy) | S1B falls | S2B rises, YS rises | S1A rises | S2A falls at +1.404 us |
| 4 (Ix+Iy) | S1A falls | S2A rises, G2 falls, XS rises | OE and VALID rise | none, the S2 delay idles |

No line crosses VDD/2 at any other time. The memory cell needs seven time constants of C1 and C2 from S1 closing to S2 opening, and five of C1 in S2's lead over S1, at its worst corner and smallest current (1.20 us and 0.468 us, doc/sky130/memory_cell_report.md). The design report gives the window that these leave for the S2 delay over the duty range.

## Bench

benches/phases.sp holds RESET_N low over one whole clock period, releases it while CLK is low and runs two multiplications. Each output is loaded by the gate it drives (from the sizing files of the memory, output and steering cells) plus 5 fF of wiring, an estimate. BIASN comes from the bias cell on an ideal 0.25 uA IBIAS, and the needs and loads from build/sky130/netlist/phases_parameters.spice, which holds parameters only. The bench reads the reset levels, the edges of the second multiplication and every crossing of VDD/2 on the thirteen output lines in it, and prints:

| Figure | Meaning | Row |
|---|---|---|
| gap_ns | least gap between S1 of the two cells, S1A and the output gate, S1 opening and S2 closing, and S1 opening and a steering edge | at least 20 ns |
| first_us, first_margin_ns | least time from S1 closing to S2 opening in the three writes, and that less first_need_us | margin at least 0 |
| lead_us, lead_margin_ns | least lead of S2 opening over S1 opening, and that less lead_need_us | margin at least 0 |
| g2_ns | least time from a G2 edge to the S1A edges around it | at least 20 ns |
| valid_phases | clock periods between VALID's rising edges, 0 if VALID rose before the first multiplication's phase 4 | exactly 4 |
| extra_pulses, extra_crossings | crossings that the schedule of one multiplication does not have, summed over the lines (a missing crossing counts too), and pulses, half that rounded up | extra_pulses exactly 0 |
| reset_open | lines away from their reset level at any time while RESET_N is low (S1A, S2A, S1B, S2B and G2 high, OE and VALID low) | exactly 0 |
| kill_margin_ns | least time from cell 1's decode (w1b) crossing VDD/2 to the end of the kill window, over the four steps | printed |
| idd_ua | the generator's VDD current over the second multiplication | at most 0.2 uA |

In one multiplication S1A and S2A each cross VDD/2 four times and every other line twice, in every input order, because each steering line is high for two consecutive phases. The count is taken between 12.95 and 22.95 us, where every line starts and ends at its phase 4 level. The largest step is 0.4 ns, so a pulse 0.5 ns wide at VDD/2 holds at least one time point, and the bench prints its largest step (largest_step_ns). The bench sets chgtol to 1e-16 C, for the reason given under Simulation below. Every row is run at 45 and 55 % duty at the three locked corners. The bench reads edges as written for order 4.

## Results

The figures below are from `signoff sim signoff/multiplier_sky130.toml phases --schematic` at commit 894d95b, over the three corners and both duties.

| Row | Limit | Worst | Where |
|---|---|---|---|
| phases_gap | at least 20 ns | 42.6 ns | ff_cold, 55 % |
| phases_first_subphase | at least 0 | 104 ns | ff_cold, 45 % |
| phases_s2_lead | at least 0 | 379 ns | tt, 55 % |
| phases_cell2_gate | at least 20 ns | 42.9 ns | ff_cold, 45 % |
| phases_count | exactly 4 | 4 | every run |
| phases_edges | exactly 0 | 0 | every run |
| phases_reset | exactly 0 | 0 | every run |
| phases_supply | at most 0.2 uA | 0.213 uA, missed | ss_hot, 45 % (0.206 to 0.213 uA) |

With BIASN from the bias cell in place of the stand-in diode, on the extracted generator and the extracted bias cell (`signoff sim signoff/multiplier_sky130.toml phases` over the three corners and both duties, with the bias sizing and templates of commit 43b288e), the least figures are phases_gap 72.7 ns, phases_first_subphase 99.5 ns (ss_hot, 45 %), phases_s2_lead 347.2 ns and phases_cell2_gate 73.3 ns, every count is 4 and every edge and reset count 0, and phases_supply reads 0.703 to 0.721 uA, as with the stand-in.

The kill window ends 2.3 ns (ff_cold) to 5.1 ns (ss_hot) after cell 1's decode.

On the extracted layout (`make signoff` at commit c11fc6d, which runs `signoff run signoff/multiplier_sky130.toml`) every row but the supply is met:

| Row | Worst | Where |
|---|---|---|
| phases_gap | 61.9 ns | ff_cold, 55 % |
| phases_first_subphase | 101 ns | ff_cold, 45 % (103 ns at ss_hot, 45 %) |
| phases_s2_lead | 355 ns | tt, 55 % |
| phases_cell2_gate | 62.5 ns | ff_cold, 55 % |
| phases_count | 4 | every run |
| phases_edges | 0 | every run |
| phases_reset | 0 | every run |
| phases_supply | 0.722 uA | ss_hot, 45 % (0.703 to 0.722 uA) |

There the kill window ends 4.4 ns (ff_cold) to 9.7 ns (ss_hot) after the decode, because the wiring slows the slow stages more than the counter. The extracted cell carries 433 fF of wiring, much of it on nets that switch every period (pre 26 fF, kill 25 fF, open 15 fF), which is what lifts the supply from 0.21 uA to 0.72 uA. The S2 delay's ramp node dl_r carries 6.0 fF of it, and S2 opens 1.42 us after the edge at ss and 125 C, against 1.40 us on the schematic.

The repair costs supply. On the schematic the generator drew 0.179 to 0.185 uA before it and 0.206 to 0.213 uA after, mostly the gate capacitance of the four 0.42/4 um devices in the kill window's delay, which switch every period. On the extracted cell it drew 0.656 to 0.671 uA before and 0.703 to 0.722 uA after, with 27 fF more wiring. About two thirds of the generator's current is its own switching every period (the two clocks, the ramps, the kill window and the flip-flops' clock lines), not its loads. The attempts on the supply row are listed in signoff/pending.

Before the repair, the generator pulsed S1A across VDD/2 for about 0.7 ns at the start of phase 2, and the multiplier probe (shared/probes/multiplier_probe.py, schematic, tt) read the product at (-2, -2) as 124 to 143 nA and -92 to -100 nA where an input is zero, because cell 1 held about 100 nA more than it wrote. After it, the probe without its filter (run at commit 894d95b after `make netlists`) reads 242.4 to 242.8 nA at the four corners of its 3x3 grid and 0.10 to 0.19 nA where an input is zero, and cell 1 holds within 1 nA of what it wrote in every multiplication. Its first product, (-2, -2) straight after reset, reads 242.50 nA and the same point again 242.51 nA.

The crossings had a first look on the extracted generator at commit c2f7e5b, with `signoff sim signoff/multiplier_sky130.toml phases --corner ss_hot,ff_cold --at temp=-40,125` and `signoff sim signoff/multiplier_sky130.toml phases --at vdd=3.0,3.6`, both duties each. No line crossed VDD/2 outside its schedule and every line held its reset level in all 20 runs, and at 3.0 and 3.6 V the kill window ended 3.9 ns (ff, 3.6 V) to 11.1 ns (ss, 3.0 V) after the decode. Every row but two held. At ff and 125 C with 45 % duty the first sub-phase was 51 ns short of the memory cell's need (phases_first_subphase at -51 ns), and the supply reached 0.79 uA there and 0.81 uA at ss and 3.6 V. Both stay in signoff/pending under classquare:crossings. The least S2 lead was 42 ns (ss, -40 C, 55 %).

## Simulation

The generator's schedule was compared at output steps of 1, 5 and 20 ns with `classquare schedule --kit sky130 --cell phases` (26 multiplications after reset, tt, 45 % duty, the bench's options) at commit 9bfff98. Every line crossed VDD/2 the same 787 times at each step, in the same senses, and every edge at 5 and 20 ns lay within 0.33 and 0.70 ns of the 1 ns run. ngspice took 995,330, 604,755 and 534,429 Newton iterations.

ngspice's default chgtol of 1e-14 C is more than the whole swing of a logic node here (about 2 fF, so 6 fC) and of a ramp's capacitor (about 8 fC), so the step control never looks at them. With it, larger steps change the schedule: `classquare schedule --kit sky130 --cell phases --multiplications 6 --options "method=gear reltol=1e-4"` at commit 9eee640 gave another count of crossings on S1A at 5 ns and edges 31 ns off at 20 ns. In a deck that is not committed, on the generator before its repair, a 20 ns step flipped the closed master latch of counter bit a with no input of the latch moving, and the counter lost its place. The same command with chgtol=3e-16 gave the same crossings at every step within 0.78 ns, and with chgtol=1e-15 the 20 ns run was 31.8 ns off. The benches that hold the generator therefore set chgtol to 1e-16 C (0.1 fC), about a sixtieth of the smallest swing. The race that the repair removed (the kill window against the decode) made the pulse at every step, and the set-reset S2 removed a second ordering of one gate against five.

## Layout

classquare/layout/phases.py draws the cell on the shared row code (classquare/layout/rows.py). The gates are chained by the nets that they share, starting from the late clock's ramp, and split into three, five or seven pairs of rows. Each ramp is kept with its receiver as one group, and both ramps hold the top pair, under their MIM capacitors on the VSS rail. The count, single-gate moves and the order of the pairs below are chosen by an estimate of the wiring. Columns of signal nets stand among the rows near their tracks, each capacitor just left of its own net's column, which shares its x with no other column, and only the rails' columns stand beyond the rows. The ramp nodes (tl_r, tl_x, tl_q, dl_r, dl_x, dl_q) and BIASN keep a free track and a free column slot from every other signal.

The table is from the extraction of `make signoff` at commit c11fc6d. The extracted wiring can be read with `python -m classquare.wiring build/signoff/multiplier_sky130/netlists/phases.spice tl_r dl_r BIASN`, which gives the total and each net's capacitance by the net at its far side.

| Net | Wiring | Largest coupling to a switching net |
|---|---|---|
| all | 433 fF | |
| tl_r | 5.2 fF, 2.8 fF of it to VSS | ck, 0.8 fF |
| dl_r | 6.0 fF, 2.9 fF of it to VSS | dlyb, 0.5 fF |
| dl_q | 6.1 fF | pre, 1.0 fF |
| BIASN | 11.2 fF, 7.8 fF of it to VSS | dl_x, 0.9 fF |

The top pair is as long as both ramps with their receivers (about 46 um, 16 um of it the S2 ramp's sink), which sets the cell's width. Much of the remaining wiring is the metal1 between each device and its track, the counter outputs' tracks and columns across the cell, and the ports' tracks out to the cell's sides.


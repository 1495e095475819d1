# Four-phase generator (SKY130)

The phase generator runs the multiplier from one 400 kHz clock. One phase is one clock period, and one multiplication takes four. It drives the two memory cells' switches, cell 2's gate and the output gate in the output cell, and the four steering switches, in the schedule of the thesis (Accurate Switched-Current Multiplier, sections 6.4.1 and 6.5, figures 41 and 47). The kit's standard cells are 1.8 V devices, so the generator is static CMOS of thick-oxide transistors only (nfet_g5v0d10v5, pfet_g5v0d10v5), with two MIM capacitors in its delays. Sizes are in designs/sky130/phases.toml and the predicted delays in doc/sky130/phases_report.md.

## Circuit

Two two-bit Johnson counters (states 00, 10, 11, 01 for phases 1 to 4) hold the phase. The early count (latches fea and feb) is open from CLK's rising edge until the late clock, and takes the next state of the late count. The late count (fla and flb) is open from the late clock until the S2 delay runs out, and takes the early count. So the early count leads the late count by one phase from CLK rising to the late clock and equals it for the rest of the period. The late count opens only once the early count has shut (p is the NOR of w and the inverted late clock), so a new state can't race through both. Every latch is static, a transmission gate into a storage node held by a gate and an inverter in a loop, and RESET_N forces all of them to phase 4 through that gate.

A memory switch or the output gate is closed only while both counts select it. S1A is closed in phases 1 and 3 of both counts, S1B in phase 2 and the output gate in phase 4. When CLK rises, the early count moves, and the switch that was closed opens at once. The late count follows at the late clock, and the switch of the new phase then closes. Each count changes one bit per step, and at either moment only one of the two counts moves, so no switch can pulse while the count moves. The gap between S1 opening and the next switch closing is the late clock's delay, with no race between logic paths. Cell 2's gate (G2, high in phases 2 and 3) and the steering lines come from the late count alone, so they change at the late clock, after S1 has opened.

The late clock and the S2 delay are ramps. A MIM capacitor precharged to VDD is taken down by a sink on BIASN, and the ramp trips when its sense PMOS carries more than a weak load on BIASN (0.42/16 um). A hold device then takes the ramp to VSS, so the trip is fast and the sense device draws only its load's current. Each output is cleared as its ramp's precharge starts. Because each delay is a capacitance, a voltage and a current set by BIASN, it tracks the bias and not the logic's speed. The late clock starts when CLK rises. The S2 delay starts when CLK falls, in every phase, and its end also resets the late clock, so that nothing but the clock buffer and the S2 ramp's start switches on CLK's falling edge.

S2 opens when the S2 delay runs out in a phase in which its own cell writes, and closes with the late clock. Each S2 is a set-reset gate (an AOI gate and a NOR in a loop): the S2 delay and the late count's decode set it, and the late clock's p resets it. The S2 delay's own reset on CLK's rising edge therefore never reaches S2, and S2 closes only after S1 has opened.

RESET_N holds both counts in phase 4. A third latch pair (fei and fli) holds both cells' S1 and cell 2's gate closed and the output gate and VALID low from reset until the counts first move after RESET_N rises. Both cells then sit on SUM as diodes with their gates settled, so the three writes of the first product start from settled gates and VALID flags that product. Left open, the gates fell to about 0.27 V and the first product read about 3 nA wrong (design review, finding 24). RESET_N must rise while CLK is low.

The input order is a parameter of the sizing (`order`, the option of the thesis's Table 4, default 4: Ix, 0, Iy, Ix+Iy). It chooses which bit of the late count drives XS and YS. The memory switches and the gates have the same schedule in every order.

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
| VALID | output | high in phase 4, the output phase; IOUT is not steady over all of it (doc/multiplier.md, Ports) |

## Timing

Edges are given from the CLK rising edge that starts the phase, at VDD/2, as read at tt and 45 % duty from `signoff sim signoff/multiplier_sky130.toml phases --schematic --corner tt` on the tree committed as 976583b. The late clock comes about 105 ns after the edge there.

| Phase | At the rising edge (+1.5 ns) | At the late clock (+106 ns) | After CLK falls (+1.125 us) and the S2 delay |
|---|---|---|---|
| 1 (Ix) | OE, VALID fall | YS falls, S1A rises | S2A falls at +1.450 us |
| 2 (0) | S1A falls | S2A rises, G2 rises, XS falls, S1B rises | S2B falls at +1.449 us |
| 3 (Iy) | S1B falls | S2B rises, YS rises, S1A rises | S2A falls at +1.449 us |
| 4 (Ix+Iy) | S1A falls | S2A rises, G2 falls, XS rises, OE and VALID rise | none; the S2 delay runs but opens neither S2 |

No line crosses VDD/2 at any other time. The lines that change at the late clock change within 1 ns of each other. Each memory instance must settle in seven time constants of C1 and C2 from S1 closing to S2 opening, and in five of C1 in S2's lead over S1, at its worst corner and least current: cell 1 in 1,188 and 463 ns, cell 2 at its 1.70 uA net reference in 1,277 and 498 ns (doc/sky130/bias_report.md). The phase rows hold the memory cell bench's 1.20 and 0.468 us, and the S2 delay (0.32 to 0.45 us over the corners, predicted; 0.325 us at tt in the run above) gives a first sub-phase of about 1.34 us at 45 % duty and an S2 lead of about 0.8 us at 55 %, which covers both instances.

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
| idd_ua | the generator's VDD current over the second multiplication | at most 0.2 uA |
| rail_mv | largest excursion of any node of the generator above its VDD or below VSS over the whole run, printed by classquare.rails | at most 100 mV |

In one multiplication S1A and S2A each cross VDD/2 four times and every other line twice, in every input order, because each steering line is high for two consecutive phases. The count is taken between 12.95 and 22.95 us, where every line starts and ends at its phase 4 level. The largest step is 0.4 ns, so a pulse 0.5 ns wide at VDD/2 holds at least one time point, and the bench prints its largest step (largest_step_ns). The bench sets chgtol to 1e-16 C, for the reason given under Simulation below. Every row is run at 45 and 55 % duty at the three locked corners. The bench reads edges as written for order 4.

The bench also writes every node voltage to rails.raw in its run folder (`write rails.raw allv`), because Magic names the extracted nets arbitrarily and ngspice 45 takes no wildcard in `write`. The file holds three body nodes of every transistor in the kit's models as well, so a run writes several hundred MB; it stays in the run folder and is never committed. After each run signoff calls `.venv/bin/python -m classquare.rails`, which reads the generator's port nets and the nets of its own subcircuit (xdut.NAME), the internal nodes of its gates' stacks included, and leaves out the nodes inside a kit device (xdut.X.a) and a model's internal nodes (m.xdut.X...#body). It prints rail_mv, the largest of v(node) - v(vddg) and -v(node) over every node and time point in mV, and the worst node and time on a comment line. The supply net lies on its own rail, so rail_mv is 0 when no node passes a rail. A missing, empty or unreadable file, or one without the generator's nets, stops the script with an error that names the file. The post runs the project's venv by its path because CI does not put it on PATH.

## Results

On the extracted layout (`make signoff` in the clean-clone CI run of commit 976583b, which runs `signoff run signoff/multiplier_sky130.toml`):

| Row | Limit | Worst | Where |
|---|---|---|---|
| phases_gap | at least 20 ns | 67.6 ns | ff_cold, 45 % |
| phases_first_subphase | at least 0 | 146 ns | ff_cold, 45 % |
| phases_s2_lead | at least 0 | 314 ns | ss_hot, 55 % |
| phases_cell2_gate | at least 20 ns | 70.1 ns | ff_cold, 45 % |
| phases_count | exactly 4 | 4 | every run |
| phases_edges | exactly 0 | 0 | every run |
| phases_reset | exactly 0 | 0 | every run |
| phases_supply | at most 0.2 uA | 0.794 uA, missed | ss_hot, 55 % (0.755 to 0.794 uA) |
| phases_rail_mv | at most 100 mV | 577 mV, missed | ff_cold, 55 % (446 to 577 mV) |

The two misses stand in signoff/pending. The rail figure's worst nodes are the internal nodes of the gates' series stacks: a stack node left at a rail when the device between it and the rail turns off takes that device's channel charge and its gate's coupling with no path to discharge, and goes past the rail until a drain junction clamps it. On the schematic at tt (`signoff sim signoff/multiplier_sky130.toml phases --schematic --corner tt`) the rebuild draws 0.34 uA and its rail figure is 522 mV.

The crossings were run on the extracted rebuild with `signoff sim signoff/multiplier_sky130.toml phases --corner ss_hot,ff_cold --at temp=-40,125` and `signoff sim signoff/multiplier_sky130.toml phases --at vdd=3.0,3.6`, both duties each, on the tree committed as 976583b. No line crossed VDD/2 outside its schedule and every line held its reset level in all 20 runs. Every timing row held: the least gap was 43.4 ns (ff, 125 C, 45 %), the least first sub-phase 16.5 ns over its need (ff, 125 C, 45 %, where the first design was 51 ns short), the least S2 lead 52.5 ns over its need (ss, -40 C, 55 %) and the least gate margin 46.8 ns. The supply read 0.67 to 0.89 uA and the rail figure 393 to 646 mV.

The first design (a master-slave Johnson counter on a late clock, a kill window of four slow stages holding every memory switch open until the decode had settled, and ramps sensed by a PMOS with a dynamic node) met every timing row too, at 0.703 to 0.722 uA extracted (`make signoff` at commit c11fc6d). Its kill window's stages went 0.73 V past a rail on the schematic (pre4, at commit 4f4660e).

## Simulation

The generator is simulated in every period of every block bench, so its cost in Newton iterations is a design figure. `classquare profile --kit sky130 --cell phases` runs the generator alone over the grid bench's 26 multiplications after reset at the grid bench's settings (tt, 45 % duty) and splits ngspice's time points and Newton iterations by window within the clock period. It stops ngspice at every time point to read the running iteration count, which leaves the count and the time points unchanged (47,264 iterations and 10,327 time points with and without the stops, in a run of two multiplications). The windows are 200 ns from CLK's rising edge (rise), the rest of the high time (high), 200 ns from the falling edge (fall) and the rest (low). `classquare profile --kit sky130 --cell cells` runs the grid bench with the generator replaced by PWL sources on its thirteen lines, recorded from the generator alone, which is the cost of the other cells on their own. Each figure is an average over the 104 periods after reset. The table was made at the first design's grid settings (20 ns output step, gear, reltol 5e-5, chgtol 3e-16 C), so that both designs are compared at the same ones.

| Window | First design: time points | Iterations | Share | Rebuilt: time points | Iterations | Share |
|---|---|---|---|---|---|---|
| rise | 520.8 | 2,486 | 49.7 % | 408.8 | 1,919 | 52.9 % |
| high | 65.3 | 181 | 3.6 % | 65.7 | 185 | 5.1 % |
| fall | 301.6 | 1,478 | 29.5 % | 75.7 | 321 | 8.9 % |
| low | 205.7 | 859 | 17.2 % | 275.9 | 1,203 | 33.2 % |
| a period | 1,093.4 | 5,004 | | 826.1 | 3,629 | |
| whole run | 115,235 | 527,446 | | 87,148 | 382,879 | |

The first design's figures are from the committed generator at commit 4f4660e, the rebuilt one's from the tree committed as 976583b. In the first design 87 nodes crossed VDD/2 a period, most of them in the rise window (the counter's slaves, the decode, the kill window's chain and the steering) and at CLK's fall (the kill window's four stages, the masters and the late clock's reset). In the rebuilt generator 70 cross a period: 2 each for the clocks w, wb, p, pb, late and lateb, the two ramps and their outputs, one bit of each count, the decodes and the outputs, and about 20 of them the internal nodes of the gates' stacks. At CLK's fall only the clock buffer and the S2 ramp's start switch. The cost is 57 iterations a crossing in the first design and 52 in the rebuilt one, whatever the node, so it falls mostly with the number of crossings.

The other cells driven by the first design's recorded lines took 156,544 iterations and 48,125 time points (1,489 iterations a period, three quarters of them in the rise window), and the whole grid run 575,547; on the rebuilt generator's lines they took 153,192. Because the cells switch at the generator's edges, the grid run costs little more than the generator alone.

The grid's settings were then chosen again for the rebuilt generator (5 ns output step, gear, reltol 1e-4, chgtol 1e-16 C, doc/ci_time.md), because the first design's no longer kept every product within 0.05 nA of the 1 ns reference. At those settings the same two profiles give 435,330 iterations for the generator alone and 221,476 for the other cells.

| Figure | Target | At most | First design, first settings | Rebuilt, first settings | Rebuilt, chosen settings |
|---|---|---|---|---|---|
| Newton iterations, the generator alone over the grid's 26 multiplications | 100,000 | 250,000 | 527,446 | 382,879 | 435,330, missed |
| Newton iterations, benches/grid.sp at tt on the schematic | 150,000 | 300,000 | 575,547 | 433,788 | 487,146, missed |

Both are missed (signoff/pending, classquare:generator_cost). At the grid's tolerances a crossing costs about 52 iterations, and the generator needs four events a period (CLK's two edges, the late clock and the S2 delay's end), each with its clocks, a latch, a decode and an output. A calibration circuit with two events a period (../shared/probes/generator_floor.py) took 205,615, so the 250,000 would need at most about 46 crossings a period. What was tried is in signoff/pending.

### The schedule against the output step

`classquare schedule --kit sky130 --cell phases` runs the generator through a number of multiplications at several output steps and compares every line's crossings with the first step's. With the schedule's options (gear, reltol 1e-4, chgtol 1e-16 C), three multiplications at 1, 5 and 20 ns gave the same 97 crossings in the same senses, every edge within 0.16 and 0.70 ns of the 1 ns run. At ngspice's default chgtol of 1e-14 C (`--options "method=gear reltol=5e-5"`) the crossings still match in count and sense, and at 5 ns every edge lies within 0.72 ns, but at 20 ns the S2 delay's end moves by 29.0 ns (tests/test_phases.py keeps this as a listed miss). The S2 ramp falls about 2.4 mV a ns, and at the default chgtol the sense device's small nodes are not resolved, so the trip is found only to within a step. The counter kept its place at every step. On drafts of the rebuild, the grid bench at reltol 1e-4 and chgtol 3e-15 lost the count once (VALID rose 25 times) and read products nA off at chgtol 3e-15 and at the default, so the benches that hold the generator keep a chgtol of 3e-16 C or less.

## Layout

classquare/layout/phases.py draws the cell's 202 transistors and two MIM capacitors on the shared row code (classquare/layout/rows.py). The gates are chained by the nets that they share, starting from the late clock's ramp, and split into three, five or seven pairs of rows. Each ramp is kept with its sense device as one group, and both ramps hold the top pair, under their MIM capacitors on the VSS rail. The count, single-gate moves and the order of the pairs below are chosen by an estimate of the wiring. Columns of signal nets stand among the rows near their tracks, each capacitor just left of its own net's column, which shares its x with no other column, and only the rails' columns stand beyond the rows. The ramp nodes (tl_r, tl_x, dl_r, dl_x) and BIASN keep a free track and a free column slot from every other signal.

The table is from the extraction of `signoff sim signoff/multiplier_sky130.toml phases --corner tt` on the tree committed as 976583b. The extracted wiring can be read with `python -m classquare.wiring NETLIST tl_r dl_r BIASN`, which gives the total and each net's capacitance by the net at its far side.

| Net | Wiring | Largest coupling to a switching net |
|---|---|---|
| all | 520 fF | |
| tl_r | 4.8 fF, 2.7 fF of it to VSS | dlyb, 0.9 fF |
| dl_r | 5.3 fF, 3.2 fF of it to VSS | dly, 0.7 fF |
| BIASN | 24.9 fF, 17.9 fF of it to VSS | dl_x, 2.4 fF |
| flb_b | 36.2 fF | la, 3.8 fF |
| p | 28.5 fF | pb, 3.6 fF |

The late count's storage nodes and their complements carry 27 to 40 fF each, because they drive the decoding gates of most outputs across the cell, and they are much of the wiring that lifts the supply from 0.34 uA on the schematic to 0.77 uA extracted (doc/out_of_reach/phases_supply_4.md).

# Multiplier (SKY130)

The multiplier is the four-phase quarter-square switched-current multiplier: one squarer used in four phases and two memory cells that add and subtract its outputs, so that the output in the last phase is f(x+y) - f(x) - f(y) + f(0) = 2 c2 x y for any squarer law f(i) = c0 + c1 i + c2 i^2 (Accurate Switched-Current Multiplier, chapter 6). The top cell wires the bias, phases, steering, squarer and output cells and two instances of memory_cell. It has no device of its own, no ideal element and no m= on a subcircuit. This page covers the top cell at schematic level: its supply, its products over the 5x5 input grid and the bias-device fault. The layout of the whole block is a later step (signoff/pending).

## Ports

| Port | Direction | Range | Notes |
|---|---|---|---|
| IX, IY | current into the block | -2 to +2 uA | positive into the block; from sources with at least 1 V of compliance around the squarer's input node |
| IOUT | current out of the block | the product, either sign; 314 to 344 nA at Ix = Iy = 2 uA over the locked corners on the schematic | positive out of the block into a load held at VOUT, so that the fitted a of a Ix Iy + b is positive |
| VDD, VSS | supply | 3.3 V (3.0 to 3.6 V) | |
| IBIAS | current out of the block | 0.25 uA, sunk by the external source | the only reference |
| CLK | input | 400 kHz, 3.3 V swing, 45 to 55 % duty | one phase is one period |
| RESET_N | input | 3.3 V logic | low: both memory cells sit on SUM as diodes; the first multiplication starts at the first rising edge of CLK after it rises |
| VALID | output | 3.3 V logic | high in the output phase; IOUT settles after the output gate closes and is moved by tens of nA at CLK's fall and at the S2 delay's end, so the product is read as the grid bench reads it (Grid) |

## Top cell

templates/sky130/multiplier.spice.j2 renders build/sky130/netlist/multiplier.spice: each cell's netlist from its own sizing file, then the top subcircuit. Its nets are those of the architecture: IN joins the steering cell and the squarer, SUM the squarer's k output, memory cell 1 and the output cell, MEM2 memory cell 2 and the output cell's cell 2 gate; the generator's twelve lines and the bias cell's eight lines run to the cells that take them, with REFN1 and REFP1 to cell 1 and REFN2 and REFP2 to cell 2.

designs/sky130/multiplier.toml, written by `classquare size --kit sky130 --cell multiplier`, names the input order (4: Ix, 0, Iy, Ix+Iy, the phase generator's) and VOUT. The tool sets VOUT at the centre of the summing node's window in the output phase, where the output gate holds SUM at VOUT with the squarer's k output and memory cell 1 on it: above memory cell 1's cascode mc with 100 mV of margin at the least and largest current that cell 1 holds over the 5x5 grid, and below the squarer's output cascode and cell 1's source-reference cascode with the same margin. Over the kit's four corners at 3.0, 3.3 and 3.6 V the window is 1.215 to 1.583 V, set by ss at -40 C and 3.0 V at both ends, so VOUT is 1.40 V (doc/sky130/multiplier_report.md gives every case). The memory and output cells' own benches keep their 1.3 V loads. ff at 125 C is not a corner of the kit's data, so that crossing is not in the window.

## Supply

### The bench

benches/supply.sp runs the top cell with an ideal 0.25 uA IBIAS: RESET_N low over the clock's first period, then one multiplication at each of (-2, -2), (-2, +2), (+2, -2), (+2, +2) and (0, 0) uA at the 400 kHz clock and 45 % duty, IOUT into VOUT. chgtol is 3e-16 C and the output step 20 ns, as the generator's repair found that the counter keeps its steps there. It prints idd_ua, the largest of the five multiplications' mean VDD currents, each point's figure and product, and VALID's rising edges (five, none before the first product). On the schematic it also prints each branch of the supply table from the currents of the devices on VDD, by their schematic names; the generator's branch is the rest of VDD's current. Those lines sit between two marked comments, and the tool drops them where it runs the bench on extracted cells.

The own row supply_budget holds supply.idd_ua at 14.0 uA at the three locked corners, so that the specification's 15 uA keeps 1 uA for the top cell's wiring and for mismatch (design review, finding 30). Until the top cell is laid out, signoff holds its schematic to the row (supply_budget/schematic).

### The tool's table

classquare/supply.py gives every branch phase by phase at each point of the 5x5 grid in order 4, from each device's own current by the fitted device model, on the bias cell's lines from an ngspice operating point of the bias bench (benches/bias.sp) at each case:

| Branch | From |
|---|---|
| squarer's mirror input mi | the squarer's squared current at the phase's input, plus its holder's current on BIASN |
| k output mo | k times the mirror input's current |
| V2 replica's feed mb | io over M1's units, io moved from tt as the bias cell's BIASQ line moves it |
| squarer's output cascode amplifier | BIASN's line current |
| memory cell 1 and 2 | REFP of the instance and the amplifiers on BIASP and BIASN; cell 2 is off SUM in phases 1 and 4, where its mrp carries REFP plus the current that it stored, f(0) - f(x) |
| steering holder | its references, amplifier tail and class-AB control, solved at the phase's dump current |
| dump node's source mp | the holder's output source at the dump current of the phase: order 4 sends y, x + y, x and nothing to the dump node, so an input drawn out of the block is fed from VDD there |
| bias cell | its VDD current from the bias bench, IBIAS included |
| phase generator | measured on the schematic by the supply bench (designs/sky130/supply_measured.toml) |
| what extraction adds | measured: the cells' extracted netlists from a signoff run, wired as the top cell, less the schematic, at each locked corner, the generator's part included |

The table before this issue (the squarer's design report at commit 67ac75d) was wrong in these ways:

- the dump node was the plan's constant 2.5 uA, where the holder's source gives 2.15 uA at (-2, -2) and 0.14 uA at (+2, +2) at tt; with it, the worst point was picked from the squarer's branch alone, so the table named (+2, +2), where the bench finds (-2, -2) about 2 uA higher;
- the bias cell's current and the memory references were the bias sizing's trimmed figures at tt (the cell's largest over the corners for its own current), and the squarer's io the sizing's target at every corner, while the bias cell's lines move with the corner (REFP2 1.89 uA at tt, 1.76 uA at ff and -40 C; io 2.31 and 2.18 uA);
- the fitted model reads BIASQ's mirror between unlike geometries about 12 % high, so lines taken from the model alone put the squarer's branches 0.3 to 0.6 uA high; the table takes the lines from ngspice, as the bias sizing trims them;
- cell 2's branch did not carry the current that it stores in the phases where it is off SUM;
- the amplifiers were the plan's four at 0.15 uA, the generator the plan's 0.2 uA, and nothing was counted for extraction, which adds about 1 uA.

With these corrections, at tt and at ff, -40 C and 3.3 V every branch at every one of the bench's five points is within 0.1 uA of the bench, every total within 0.3 uA, and both name (-2, -2) the worst point (doc/sky130/supply_report.md, made by `classquare supply` on the tree committed as d385321, before it was committed (its first line names 67ac75d with uncommitted changes)). The branches at the worst point at tt:

| Branch at (-2, -2) uA | Table (uA) | Bench (uA) | Difference (uA) |
|---|---|---|---|
| squarer's mirror input mi: its squared current and its holder's | 3.989 | 3.975 | +0.014 |
| k output mo into the memory branch | 2.003 | 1.995 | +0.009 |
| V2 replica's feed mb | 0.412 | 0.414 | -0.001 |
| squarer's output cascode amplifier ma | 0.151 | 0.150 | +0.001 |
| memory cell 1: source reference mrp, amplifiers mal and mra | 0.377 | 0.377 | -0.000 |
| memory cell 2: source reference mrp, amplifiers mal and mra | 2.141 | 2.142 | -0.000 |
| steering holder: references, amplifier tail, class-AB control | 0.214 | 0.224 | -0.010 |
| steering holder's source mp on the dump node | 2.117 | 2.156 | -0.039 |
| bias cell, IBIAS included | 1.123 | 1.122 | +0.001 |
| phase generator (measured on the schematic) | 0.179 | 0.179 | -0.000 |
| total | 12.708 | 12.734 | -0.026 |

The squarer's sizing applies its cap to this table with the extraction branch, at the three locked corners, at the supply budget (findings 30 and 32).

### Budget and what was tried

The figures below are from `make signoff` (the schematic, supply_budget/schematic) and `classquare supply --kit sky130 --extracted build/signoff/multiplier_sky130/netlists` (both views) on the tree committed as d385321; doc/sky130/supply_report.md holds every point. The extracted column wires the cells' extracted netlists from that signoff run by the top cell's own subcircuit, so it has no wiring of the top cell.

| Corner | Schematic (uA) | Extracted cells (uA) | At most 14.0 uA |
|---|---|---|---|
| tt | 12.73 | 13.75 | met on both |
| ss at 125 C | 13.23 | 14.24 | met on the schematic, missed by 0.24 uA on the extracted cells |
| ff at -40 C | 12.29 | 13.35 | met on both |

Before this issue the same bench read 14.67, 15.18 and 14.08 uA on the schematic and 15.68, 16.16 and 15.13 uA on the extracted cells (the squarer at io = 2.3 uA). The levers of the supply item were tried in its order of cost:

1. Cell 2's reference at the least that its measured write error allows. The transient from RESET_N at ss, 125 C and 45 % duty would allow 1.25 uA, but cell 2's cascode mc keeps its 100 mV margin at ss and -40 C only from 1.70 uA (1.65 uA with the earlier squarer), so the reference was not cut (doc/bias.md).
2. The bias legs. Every REFN line has one feed unit, the BIASQ leg is IBIAS itself, and REFP2's leg is a sixth of its line with a 12 % sigma already (doc/sky130/bias_report.md); they were not scaled further. With the squarer below, the bias cell draws 1.12 to 1.14 uA, down from 1.18 to 1.22 uA.
3. The squarer's io and k by `classquare size --cell squarer` under the corrected table with the cap at the 14.0 uA budget, with mb's width free: none of the 240 trials passed the screen, the closest 0.046 uA over the cap.
4. A first run with the cap at 14.0 uA but without the reference budget in its screen found io = 1.7 uA with M3 at half of M1 (r3 = 0.5), 0.356 % and 13.43 uA in the table. Its law's linear term widens what the memory cells write (cell 1 +1.13 to +2.12 uA, cell 2 -0.38 to +0.12 uA), so the reference budget then asks 0.4 uA of net reference in cell 1 and 1.9 uA in cell 2, and with their legs the block came to 14.56 uA and the bias cell to 1.69 uA against its 1.25 uA row. The screen now counts the references that a trial's law needs, and the bias cell's supply.
5. The cap at 14.5 uA with mb's width free: io = 1.65 uA and 0.176 %, but mb's lower current density made the bias sizing add a feed unit to BIASN's master, and the bias cell drew 1.62 uA against its 1.25 uA row. mb now runs at the density at which the BIASQ diode feeds it (0.26 uA/um), its width following io.
6. The cap at 14.5 uA with mb at that density: io = 1.65 uA, r3 = 1, k = 1/2, mb 1.6/4 um, 0.182 % worst non-linearity with an ideal memory and 14.22 uA in the table. This is the committed sizing; the bias cell, VOUT and the layouts follow it. On the extracted squarer and bias cell its gate rows read 0.147 to 0.347 % (0.327 % cold) and 315 to 344 nA of full scale, against 0.5 % (0.6 % cold) and 200 nA.

io is bounded below by the weaker device's 15 % at 4 uA (1.63 uA), so at r3 = 1 and k = 1/2 the squarer has no more to give; k = 1/3 holds the full scale at 200 nA only near io = 1.85 uA, where the table is higher. The extracted figure at ss and 125 C is therefore 0.24 uA over the budget and 0.76 uA under the specification's 15 uA, and it stands in signoff/pending (multiplier_sky130:spec:supply_budget). The squarer's sizing now depends on the committed bias cell and measured branches: `classquare size --cell squarer --cap 14.5` reproduces the committed file from the tree it was made on, and was not run again after the bias cell was sized for it.

### Headroom at ff, -40 C and 3.6 V

`classquare headroom --kit sky130` runs the supply bench on the schematic at ff, -40 C and 3.6 V and holds the tool's table and the nodes on which the summing node's window rests (classquare/cells/multiplier.py: the squarer's input node IN and its output cascode's source dp, and memory cell 1's cascode source d and source-reference cascode source dp, in the output phase) to it, at the table's worst point, (-2, -2) uA, and at (+2, +2) uA, the other corner of the grid where the inputs share a sign: each branch within 10 % and each node within 50 mV. doc/sky130/headroom_report.md, made by that command on the tree committed as cd8351e, gives every figure. Every node is within 14 mV of the bench and every branch within 2 % but the steering holder's: its standing branch reads 12 % low at both points (0.199 against 0.226 uA) and its dump source 24 % low at (+2, +2) (0.108 against 0.142 uA), 34 nA. The holder's model reads its standing currents low at ff and -40 C at 3.3 V too (0.196 against 0.221 uA), inside the 0.1 uA of the supply comparison but not inside 10 %. The check stands in signoff/pending (classquare:supply_headroom_check) and tests/test_supply.py keeps it as a listed miss.

### Mismatch

`signoff sim signoff/multiplier_sky130.toml supply --schematic --samples 30` (tt, the kit's mismatch models, fixed seeds; run once outside CI on the tree committed as d385321) gave idd_ua from 10.91 to 14.73 uA, 0.84 uA sigma about 12.73 uA nominal. The sigma of each branch at (-2, -2) over the same samples, with its least and largest:

| Branch | Least (uA) | Largest (uA) | Sigma (uA) |
|---|---|---|---|
| memory cell 2 (REFP2's leg and mrp) | 1.58 | 2.99 | 0.331 |
| squarer's mirror input (io, BIASQ's leg and mb) | 3.47 | 4.54 | 0.235 |
| k output | 1.69 | 2.33 | 0.120 |
| bias cell | 0.98 | 1.29 | 0.079 |
| steering holder | 0.14 | 0.41 | 0.065 |
| memory cell 1 | 0.29 | 0.48 | 0.043 |
| dump node's source | 2.09 | 2.27 | 0.043 |
| replica | 0.34 | 0.51 | 0.034 |
| generator | 0.178 | 0.183 | 0.001 |

REFP2's line, a sixth of its load's size on four feed units, spreads most, then BIASQ's through io. With what extraction adds (about 1.0 uA), the largest sample would be near 15.7 uA on the extracted block, over the 15 uA of the own row supply_current_mismatch. The grid bench now judges that row on the schematic: 10.93 to 14.74 uA over the same 30 samples (Grid, below), met there, and it stands in signoff/pending until the extracted block is run.

## Phases

In order 4 the currents into SUM are, with f the squarer's k output (positive into SUM) and every memory current positive into its cell (architecture, nets of the top cell):

| Phase | Squarer input | Dump node takes | Cell 1 | Cell 2 | IOUT |
|---|---|---|---|---|---|
| 1 | Ix | Iy | writes f(x) | off SUM | 0 |
| 2 | 0 | Ix + Iy | holds f(x) | writes f(0) - f(x) | 0 |
| 3 | Iy | Ix | writes f(y) + f(x) - f(0) | holds f(0) - f(x) | 0 |
| 4 | Ix + Iy | nothing | holds f(x) + f(y) - f(0) | off SUM | f(x+y) - f(x) - f(y) + f(0), out of SUM into VOUT, with VALID high |

## Grid

### The bench

benches/grid.sp and benches/grid_slow.sp are written by `classquare benches --kit sky130` from classquare/grid.py. Each holds RESET_N low over the clock's first period and then runs 26 multiplications: the 25 points of the 5x5 grid, Ix from -2 to +2 uA in the outer loop and Iy in the inner, and then the first point, (-2, -2) uA, once more. IX and IY are positive into the block and IOUT out of it, into VOUT through the ammeter, so the fitted a of a Ix Iy + b is positive. Each input changes over the 10 ns that end 20 ns into its multiplication's first phase, and holds until the next. IBIAS is an ideal 0.25 uA and CLK runs at 45 % duty, the generator's shortest first sub-phase; grid.sp at 400 kHz, grid_slow.sp at 100 kHz.

The bench reads a product only where VALID flags it. It counts VALID's rising edges over the whole run and takes the first product in the output phase that ends at the first CLK edge after VALID's first rise. Unless there are exactly 26 edges, the first in the first multiplication's output phase and the last in the 26th's, it prints no product and no figure, so every row on it fails. The rate therefore reads 100 kS/s whenever it is printed: a multiplier that took more or fewer periods a product would move VALID's edges, print nothing and fail the rate row by its missing figure, which tests/test_grid.py shows with VALID every three periods and with VALID a phase early. Each product is IOUT's mean over the 250 ns that end 0.5 us before its output phase ends (in grid_slow.sp, the 1 us that ends 2 us before). It prints:

| Figure | Meaning |
|---|---|
| idd_ua | VDD's current averaged over each of the 25 multiplications, the largest |
| rate_ksps | VALID's rising edges in the 100 clock periods from the first, over those periods |
| nl_pct | the largest residual of the least-squares fit a Ix Iy + b over the 25 products, over the largest a Ix Iy |
| offset_na | the largest magnitude of a product where Ix or Iy is zero |
| fit_a_na, fit_b_na | the fit's a (nA/uA^2) and b |
| full_scale_na | a times 4 uA^2, the product's size at Ix = Iy = 2 uA; the own row multiplier_full_scale holds it at 200 nA or more, so a product of the wrong sign or half its size fails |
| history_na | the first product against the same point multiplied again after the other 24; the own row grid_history holds it at 0.5 nA |
| product_X_Y_na | the 25 products, and product_again_m2_m2_na |

classquare/refit.py recomputes nl_pct, offset_na and full_scale_na from the 25 printed products in numpy; tests/test_grid.py holds it to the bench's figures (0.01 percentage point, 0.1 nA) on a recorded run at tt (tests/cases/grid/tt_schematic.txt), and runs the bench on a stand-in multiplier whose products are known: a Ix Iy + b + c Ix Iy (Ix + Iy), whose figures are worked by hand (nl = 100 x 16 c / 4 a, offset b, full scale 4 a), a product of the wrong sign or half its size, a first product 0.6 nA apart, and VALID every three periods, which reads no product. The integration settings (5 ns output step, gear, reltol 1e-4, chgtol 1e-16 C) were chosen for grid.sp against a run at a 1 ns step and reltol 1e-5 with the rebuilt generator, and doc/ci_time.md gives every setting tried. grid_slow.sp takes the same settings, which keep its products within 0.025 nA of its own 1 ns reference (doc/ci_time.md).

### Results on the schematic

From `make signoff` in the clean-clone CI run of commit 976583b, with the rebuilt phase generator (doc/phases.md) and the grid's settings chosen again for it, and the multiplier held to its schematic (ROW/schematic items). The first generator's figures, from `make signoff` on the tree committed as cd8351e, are given after each. The figures come from transient runs without device noise; the random noise of a product is not simulated.

| Row | Limit | tt | ss at 125 C | ff at -40 C | 30 samples at tt |
|---|---|---|---|---|---|
| supply_current (grid.idd_ua) | at most 15 uA | 12.82 (12.75) | 13.33 (13.25) | 12.38 (12.31) | 11.07 to 14.41 (own row supply_current_mismatch; 10.93 to 14.74) |
| rate | at least 100 kS/s | 100 | 100 | 100 | 100 |
| nonlinearity | at most 1.0 % | 0.302 (0.582) | 0.729 (0.192) | 0.452 (0.551) | 0.22 to 2.76, two samples over 1 %, missed (0.27 to 1.84, three over) |
| offset | at most 20 nA | 4.21 (1.53) | 4.11 (1.96) | 4.08 (1.77) | 2.90 to 5.69 (1.10 to 2.69) |
| multiplier_full_scale (own) | at least 200 nA | 329.6 (329.4) | 313.4 (313.6) | 344.6 (344.2) | 279 to 421 |
| grid_history (own) | at most 0.5 nA | 0.070 (0.051) | 0.381 (0.447) | 0.027 (0.035) | up to 0.447, in sample 1 (0.85; not a row over samples) |
| nonlinearity_slow (grid_slow, stretch) | at most 0.3 % | 0.268 (0.434) | 0.204 (0.274) | 0.441 (0.320) | not run |

Every row is met on the schematic at the three locked corners; nonlinearity_mismatch is missed in two of the 30 samples (below). On the cells' extracted netlists the non-linearity row is missed at tt and at ss at 125 C. The squarer's settling inside the multiplier's sub-phases, which its own step bench could not judge (stretch row squarer_settling), is judged by these rows at the generator's own edges. grid_slow's supply is 12.62, 13.11 and 12.19 uA and its offset 2.70, 2.35 and 3.18 nA.

With the rebuilt generator the residuals about the fit are smaller at tt, but the fit's b moved from -0.61 to -3.78 nA, so the offset rose to about 4 nA at every corner, and the non-linearity at ss and 125 C rose from 0.19 to 0.73 %. Both are inside their rows. Grid runs at tt on decks that were not committed point at the S2 ramp, which in the rebuild runs in the output phase too, because its end resets the late clock: cell 2's gate or the output gate moved about 4 ns after the late clock left the offset at 4.21 and 4.23 nA, while an earlier draft whose S2 delay idled in phase 4 read 2.67 nA (signoff/pending, classquare:generator_offset).

The products at tt with each one's residual from the fit (a = 82.40 nA/uA^2, b = -3.78 nA), in nA:

| Ix \ Iy (uA) | -2 | -1 | 0 | +1 | +2 |
|---|---|---|---|---|---|
| -2 | 324.81 (-0.99) | 161.08 (+0.07) | -4.21 (-0.42) | -168.94 (-0.36) | -333.87 (-0.49) |
| -1 | 161.25 (+0.24) | 79.13 (+0.52) | -3.22 (+0.56) | -85.49 (+0.69) | -168.28 (+0.30) |
| 0 | -3.10 (+0.68) | -3.45 (+0.33) | -3.36 (+0.42) | -3.44 (+0.35) | -3.64 (+0.15) |
| +1 | -169.12 (-0.54) | -86.13 (+0.05) | -3.85 (-0.06) | 78.59 (-0.02) | 161.29 (+0.28) |
| +2 | -333.73 (-0.36) | -169.01 (-0.43) | -4.21 (-0.43) | 161.17 (+0.16) | 325.12 (-0.69) |

The first point multiplied again at the end read 324.88 nA, 0.07 nA from the first.

### Mismatch: the non-linearity miss

Over the 30 samples the non-linearity follows the squarer's io: the correlation of nl_pct with full_scale_na is 0.74, and with the first generator the three samples over 1 % (15, 24 and 20: 1.84, 1.23 and 1.03 %) had the three largest full scales (398, 384 and 377 nA against 329 nA nominal) and the three least supplies (10.9 to 11.8 uA). Full scale goes as 1/io, so their io is about 1.37 to 1.44 uA against 1.65 uA. The sizing for the supply (above) put io at 1.65 uA, just over the 1.63 uA at which the weaker squarer device keeps 15 % of its current at 4 uA, so a sample with io 13 to 17 % low runs that device into weak inversion at (+2, +2) and (-2, -2), the two points whose residuals grow (-7.3 and -5.9 nA in sample 15). io's spread comes from BIASQ's leg and mb (5.1 % sigma, doc/sky130/bias_report.md) and from the replica against M1 and M2. A squarer whose screen holds the 15 % at io's low spread needs a larger io and so more supply, against the 14.0 uA budget that is already missed by 0.24 uA on the extracted cells; that trade was not tried in this issue, and the row stands in signoff/pending. With the rebuilt generator the same two samples miss most (15 and 24 at 2.76 and 1.52 %, 976583b).

### The summing node's rail and the offset

classquare:output_mem2_rail asked what MEM2 at a rail costs, where cell 2's gate is open and MEM2 is set by cell 2 alone. The grid's products at (-2, 0) and (+2, 0) are -1.43 and -1.41 nA at tt, -1.75 and -1.96 nA at ss and 125 C and -0.17 and -0.08 nA at ff and -40 C, and -2.69 to +0.48 nA over the 30 samples, no larger than at the other points where an input is zero ((0, -2) and (0, +2): -0.18 and -1.44 nA at tt). The item was removed: its cost is inside what the offset rows measure, and they judge it again on the extracted block.

### Crossings

The grid was run once outside CI at the architecture's crossings with `signoff sim benches/crossings_sky130.toml grid --schematic --samples 0` (the commands are in that file's first lines) on the tree committed as cd8351e. ss at -40 C and ff at 125 C keep the passives of their locked corners; ss_hot_rc_low and ff_cold_rc_high set each transistor corner against the opposite passive corner. Every run counted 26 VALID edges.

| Case | idd_ua | nl_pct (at most 1.0) | offset_na | full_scale_na | history_na |
|---|---|---|---|---|---|
| ss, -40 C, 3.3 V | 12.58 | 0.574 | 1.09 | 327.7 | 0.003 |
| ff, 125 C, 3.3 V, 45 % duty | 12.96 | **1.054** | 3.11 | 335.1 | 0.179 |
| ff, 125 C, 3.3 V, 55 % duty | 12.96 | **1.050** | 3.21 | 335.1 | 0.015 |
| ff, 125 C, 3.3 V, grid_slow (100 kHz) | 12.77 | **1.063** | 3.03 | 335.0 | 0.001 |
| ff, 125 C, 3.0 V | 12.85 | **1.016** | 3.37 | 337.5 | 0.234 |
| ss, 125 C, low res and cap | 13.24 | 0.389 | 2.69 | 313.5 | 0.214 |
| ff, -40 C, high res and cap | 12.32 | 0.486 | 1.07 | 344.6 | 0.000 |
| tt, 3.0 V | 12.64 | 0.594 | 1.76 | 332.1 | 0.055 |
| tt, 3.6 V | 12.86 | 0.555 | 1.26 | 327.0 | 0.056 |
| ss, 125 C, 3.0 V | 13.13 | 0.437 | 2.07 | 316.0 | 0.472 |
| ss, 125 C, 3.6 V | 13.36 | 0.220 | 1.85 | 311.5 | 0.368 |
| ff, -40 C, 3.0 V | 12.19 | 0.408 | 1.64 | 347.4 | 0.048 |
| ff, -40 C, 3.6 V | 12.43 | 0.800 | 2.31 | 341.5 | 0.052 |

Every case holds the supply, rate, offset and full-scale rows. ff at 125 C misses the non-linearity row by 1.6 to 6.3 %. At 45 % duty there the extracted generator's first sub-phase is 81 ns shorter than the memory cell's need at its worst corner (doc/phases.md), so the same case was run at 55 % duty and at 100 kHz: 1.050 and 1.063 %, no better. The miss is therefore not the short sub-phase but an error that does not settle away. Its residuals are even in Ix and in Iy: about -0.55 (Ix^2 + Iy^2) nA about the fit, +2.2 nA at (0, 0) and -2.2 to -3.5 nA at the four corners. That is what a transmission error of the memory cells proportional to what they store leaves, because cell 1 carries f(x) + f(y) - f(0) into the output phase: -0.55 nA/uA^2 against the law's c2 of about 42 nA/uA^2 is about 1.3 %. The memory cell's own rows are judged at the locked corners only, and its bench was not run at ff and 125 C here. The miss stands in signoff/pending (classquare:crossings), and the first-sub-phase shortfall costs nothing that the grid sees.

## The bias-device fault

tests/faults/bias_device_doubled.patch doubles the W of the squarer bias device mb (1.6 to 3.2 um) in designs/sky130/squarer.toml; its first lines say that it is a deliberate test bug. The [[fault]] entry in signoff/multiplier_sky130.toml applies it to a copy of the project, runs `make netlists` there, and requires spec:supply_current to fail. The BIASQ diode is sized in designs/sky130/bias.toml, not from mb, so mb's current doubles and the squarer's io with it (design review, finding 25). In `make signoff` on the tree committed as cd8351e the faulted grid read 15.84, 16.68 and 15.08 uA at tt, ss and 125 C, and ff and -40 C, against 12.75, 13.25 and 12.31 uA, and the fault was caught. The design was not changed for it.

## Tests

tests/test_supply.py holds the table against the bench's figures at both compared cases (tests/cases/supply, written by `classquare supply`), the dump node's branch and the replica's against hand calculations, a doubled branch and the inputs' sign ignored or swapped (which moves the worst point to (+2, +2)) failing the comparison, the worst point with unequal totals in both orders, each tolerance just inside and just past its limit, the budget at its limit, and a garbled or missing multiplier sizing file, a garbled measured file and the kit name nokit failing with an error that names them. For the headroom check it holds a branch just either side of 10 %, a node just either side of 50 mV, the points in both orders, a missing node or point, and the recorded bench at ff, -40 C and 3.6 V (tests/cases/supply/ff_cold_3.6v.txt, written by `classquare headroom`), whose nodes pass and whose three holder branches are a listed miss. tests/test_squarer.py holds the sizing's cap at its limit and a sizing just past it rejected by the screen.

tests/test_grid.py holds the committed grid benches equal to their generator, the bench's arithmetic on the stand-in multiplier (figures against the hand calculation, a wrong-signed and a halved product under the full-scale row, a first product 0.6 nA apart over the history row, VALID every three periods reading no product), the refit with unequal residuals and offsets in both orders, just past each of its tolerances and with a missing or garbled product, the settings' agreement with the reference just either side of each bound, in both orders and with a missing figure, and the command that writes the benches, with the kit name nokit and outside the project.

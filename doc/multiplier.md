# Multiplier (SKY130)

The multiplier is the four-phase quarter-square switched-current multiplier: one squarer used in four phases and two memory cells that add and subtract its outputs, so that the output in the last phase is f(x+y) - f(x) - f(y) + f(0) = 2 c2 x y for any squarer law f(i) = c0 + c1 i + c2 i^2 (Accurate Switched-Current Multiplier, chapter 6). The top cell wires the bias, phases, steering, squarer and output cells and two instances of memory_cell. It has no device of its own, no ideal element and no m= on a subcircuit. This page covers the top cell at schematic level and its supply; the grid benches and the layout of the whole block are later steps (signoff/pending).

## Ports

| Port | Direction | Range | Notes |
|---|---|---|---|
| IX, IY | current into the block | -2 to +2 uA | positive into the block; from sources with at least 1 V of compliance around the squarer's input node |
| IOUT | current out of the block | the product, either sign; about 240 nA at Ix = Iy = 2 uA | positive out of the block into a load held at VOUT, so that the fitted a of a Ix Iy + b is positive |
| VDD, VSS | supply | 3.3 V (3.0 to 3.6 V) | |
| IBIAS | current out of the block | 0.25 uA, sunk by the external source | the only reference |
| CLK | input | 400 kHz, 3.3 V swing, 45 to 55 % duty | one phase is one period |
| RESET_N | input | 3.3 V logic | low: both memory cells sit on SUM as diodes; the first multiplication starts at the first rising edge of CLK after it rises |
| VALID | output | 3.3 V logic | high while IOUT holds a product whose three writes started from settled gates |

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

REFP2's line, a sixth of its load's size on four feed units, spreads most, then BIASQ's through io. With what extraction adds (about 1.0 uA), the largest sample would be near 15.7 uA on the extracted block, over the 15 uA of the own row supply_current_mismatch, which the grid bench will judge (signoff/pending).

## Tests

tests/test_supply.py holds the table against the bench's figures at both compared cases (tests/cases/supply, written by `classquare supply`), the dump node's branch and the replica's against hand calculations, a doubled branch and the inputs' sign ignored or swapped (which moves the worst point to (+2, +2)) failing the comparison, the worst point with unequal totals in both orders, each tolerance just inside and just past its limit, the budget at its limit, and a garbled or missing multiplier sizing file, a garbled measured file and the kit name nokit failing with an error that names them. tests/test_squarer.py holds the sizing's cap at its limit and a sizing just past it rejected by the screen.

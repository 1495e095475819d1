# Current squarer (SKY130)

The squarer is the Bult squarer of the thesis (Accurate Switched-Current Multiplier, section 4.3 and figure 26), used once in each of the multiplier's four phases. Only its cubic and higher terms survive the four phases, so its law sets the multiplier's non-linearity. On SKY130 it is NMOS, with M2 in a p-well isolated by deep n-well and its bulk tied to its source, because the PMOS form could not meet the gate (design review, finding 11).

## Circuit

M1 is a diode on the input node IN and M3 mirrors it, while M2 runs from IN to the output node o with its gate at V2. With VGS(M1) + VGS(M2) held at V2, the output I2 + I3 follows the law

    Im = (1 + r3) io + (r3 - 1) Ii/2 + (1 + r3) Ii^2 / 16 io

for square-law devices, where io is the current of each of M1 and M2 at zero input and r3 is M3's width over M1's. This is the paper's Im = Io + Ii^2/4 Io only at r3 = 1 (A Low Power High Performance Switched-Current Multiplier, section II.B). M1, M2 and M3 are built from repeated units of one size, so r3 is a ratio of counts.

V2 comes from a replica of one unit of M1 and one unit of M2 (ra and rb, rb in its own isolated p-well), fed with io divided by the unit count by the squarer bias device mb, a PMOS source whose gate is the port BIASQ. The replica follows the squarer's devices over process and temperature, so io holds at every corner.

The squarer's output node o is the input of a PMOS mirror. The mirror input mi does not act as a diode. Its gate g is driven by a holder (mhs, mhl) in the form of a flipped voltage follower: mhs has its source on o and its gate on VREF, and mhl sinks 0.15 uA from g. The node o therefore sits at VREF plus the VSG of mhs, a voltage that does not follow VDD, and M2 keeps its drain well above V2 - VT at 3.0 V. The small MIM capacitor cg on g sets the holder's dominant pole. The mirror output mo, k times the input's units, feeds OUT through a regulated cascode (mc, ma, ml), so OUT can sit at the memory cell's input voltage. mhs draws its 0.15 uA from o, so OUT carries k (Im + 0.15 uA). The constant part cancels in the four phases.

Every transistor is a thick-oxide device (nfet_g5v0d10v5, pfet_g5v0d10v5), and cg is a MIM capacitor (cap_mim_m3_1). Sizes are in designs/sky130/squarer.toml, written by `classquare size --kit sky130 --cell squarer`, and the predicted operating points, supply table and margins are in doc/sky130/squarer_report.md.

## Ports

| Port | Direction | Use |
|---|---|---|
| IN | current input | squarer input, positive into the cell, -4 to +4 uA (Ix + Iy) |
| OUT | current output | k (Im + 0.15 uA), positive out of the cell, into a node held near 1.3 V |
| VDD, VSS | supply | 3.3 V (3.0 to 3.6 V) |
| BIASQ | input | gate voltage of the squarer bias device mb, which sets the replica's current io/4 |
| BIASN | input | gate voltage of the NMOS loads mhl and ml (0.15 uA each) |
| VREF | input | gate voltage of mhs, one VSG of mhs at 0.15 uA below the held output node |

## Sizing

`classquare size --kit sky130 --cell squarer` runs an optuna study (TPE sampler, fixed seed and trial count, both written into the sizing file). It draws the unit size and length of M1 and M2, M2's width ratio, M3's unit count, io (from the weaker device's least, 1.65 uA, to 3 uA), the held node voltage, the mirror ratio k (1/3, 1/2 or 2/3), the mirror's units, mb and the output cascode's width. The first trial is the hand-equation point: k = 1/2, the largest r3 and then the largest io that the square law keeps under the supply cap with a tenth of margin on the full scale, with the shape of the sizing made before the supply was closed on the assembled block; the square law also bounds io for each r3 and k.

Each trial is screened by the hand equations on the fitted device model before it is simulated. The whole multiplier's supply table (classquare/supply.py, doc/multiplier.md) with the trial's squarer, the measured branch for what extraction adds, and the change in the memory instances' net references that the trial's law needs (the reference budget's rule, with the bias cell's legs for them) must stay at or under the cap at its worst grid point at every locked corner; the bias cell's own supply must stay under its 1.25 uA row; and every device must keep 100 mV of VDS margin at -4, 0 and +4 uA in every case. The cap is the 14.0 uA supply budget unless `--cap` names another. A trial that passes is simulated with the other trials of its batch in one ngspice run a case. The objective is the worst non-linearity over the five cases of the gate, with a penalty where the full scale falls under 200 nA.

At the 14.0 uA budget no trial of the 240 passed the screen: the closest was 0.046 uA over it (attempt 3 in doc/multiplier.md). designs/sky130/squarer.toml is therefore the study run with `--cap 14.5`, its command in its first line: io = 1.65 uA, r3 = 1, k = 1/2, 0.176 % worst non-linearity with an ideal memory and a table of 14.22 uA. The sizing before it (io = 2.3 uA, M1 of 2.05/8 um) had been made under a 14.5 uA cap on the plan's table at ff, -40 C and 3.6 V, and drew 16.2 uA on the extracted cells' assembly. doc/squarer_study.md was made under that earlier cap and was not run again.

The recorded attempts over io, M3's shift, length, the held node voltage and k, and TPE against random search, are in doc/squarer_study.md.

## Bench

benches/squarer.sp is the ideal-memory bench (thesis, Table 7). It sweeps the input over the nine sums from -4 to +4 uA into IN, holds OUT at 1.3 V, and forms f(x+y) - f(x) - f(y) + f(0) on the 5x5 grid of Ix and Iy from -2 to +2 uA. The deck fits a*Ix*Iy + b by least squares and prints:

| Figure | Meaning |
|---|---|
| nl_pct | largest residual over the largest a*Ix*Iy, in percent |
| fit_a_na | the fitted a, in nA/uA^2 |
| full_scale_na | the product at Ix = Iy = 2 uA, f(4) - 2 f(2) + f(0), in nA |
| io_ua | io from the zero-input output, (f(0)/k - 0.15 uA)/(1 + r3) |
| iout_m4 to iout_p4 | the raw output currents at the nine sums, in A |

BIASQ, BIASN and VREF come from the bias cell (doc/bias.md) on an ideal 0.25 uA IBIAS, and k, r3 and the load voltage from build/sky130/netlist/squarer_parameters.spice, which holds parameters only. The squarer's sizing and study decks keep an ideal bias of their own (templates/sky130/squarer_sizing.spice.j2), which no bench includes: diodes of mb's and ml's size fed by ideal currents, and VREF from a replica of mhs under the held voltage that the sizing chooses. classquare/refit.py refits nl_pct from the nine printed currents in numpy, and the same fit scores the optuna trials.

benches/squarer_step.sp steps the input from 0 to +4 uA and then to -4 uA, each held for 3 us, and prints settle_na, the largest distance of the k output from its final value 1 us after a step, and settle_half_na at 0.5 us. The deck integrates with the gear method, because the trapezoidal rule rang undamped in the loop of wiring capacitors between OUT and the bench's held nodes, and read several nA on the extracted cell while every node voltage had settled. The holder slews its gate g with its 0.15 uA, so a larger cg slows it. In a probe with this deck's stimulus and gear integration on the schematic at ss and 125 C, run while cg was chosen and not kept in the project, the output was 682 nA from its final value 0.6 us after the 8 uA step with a 12 x 12 um cg and 0.04 nA with 3 x 3 um, so cg is at 3 x 3 um.

The rows of signoff/multiplier_sky130.toml that judge the squarer are its own, not the specification's:

| Row | Limit | Cases |
|---|---|---|
| squarer_nonlinearity | at most 0.5 % | tt, ss at 125 C, ff at -40 C |
| squarer_nonlinearity_cold | at most 0.6 % | ss at -40 C, 3.0 and 3.3 V |
| squarer_full_scale | at least 200 nA | tt, ss at 125 C, ff at -40 C |
| squarer_full_scale_cold | at least 200 nA | ss at -40 C, 3.0 and 3.3 V |
| squarer_settling (stretch, gates nothing) | at most 0.2 nA | tt, ss at 125 C, ff at -40 C |

The limits are 1.0 % less the memory's planned 0.4 %, and a full scale at which the memory's planned 0.8 nA stays at 0.4 %. The cold cases run from the ss corner (passives high) with the temperature and supply set.

## Results

With the sizing of the supply issue (io = 1.65 uA, M1 of 1.25/8 um, mb 1.6/4 um), `make signoff` on the tree committed as d385321, with BIASQ, BIASN and VREF from the extracted bias cell, gave:

| Row | tt | ss at 125 C | ff at -40 C | ss at -40 C, 3.0 V | ss at -40 C, 3.3 V |
|---|---|---|---|---|---|
| squarer_nonlinearity, squarer_nonlinearity_cold (%) | 0.147 | 0.347 | 0.295 | 0.327 | 0.225 |
| squarer_full_scale, squarer_full_scale_cold (nA) | 329.6 | 315.1 | 343.8 | 331.0 | 328.5 |
| squarer_settling, stretch (nA) | 0.029 | 0.258 | 0.025 | | |
| io_ua on the real lines (uA) | 1.675 | 1.762 | 1.593 | | |
| squarer.area_um2 | 2,104.4 | | | | |

The rest of this section is the earlier sizing (io = 2.3 uA), kept for its crossings and layout notes, which were not run again with the new one.

The figures below were made at commit 63397b8 by `make signoff` (`signoff run signoff/multiplier_sky130.toml`) on the extracted layout, and the last two columns by `signoff sim signoff/multiplier_sky130.toml squarer` with the options shown. The DC bench sees the extracted devices and not the wiring capacitance, so the schematic gives the same non-linearity to four digits.

| Figure | tt | ss at 125 C | ff at -40 C | ss at -40 C, 3.0 V | ss at -40 C, 3.3 V |
|---|---|---|---|---|---|
| nl_pct (%) | 0.110 | 0.085 | 0.048 | 0.106 | 0.100 |
| full_scale_na (nA) | 242.5 | 241.5 | 242.0 | 246.4 | 242.2 |
| io_ua (uA) | 2.329 | 2.335 | 2.327 | 2.322 | 2.319 |
| settle_na (nA) | 0.002 | 0.031 | 0.000 | | |
| settle_half_na (nA) | 4.93 | 18.78 | 0.86 | | |

The table above was made with the bias stand-in. With BIASQ, BIASN and VREF from the extracted bias cell (`signoff sim signoff/multiplier_sky130.toml squarer` and `squarer_step` on the extracted cells, with the bias sizing and templates of commit 43b288e), the node sits at VDD less one VGS of the bias cell's vn instead of the held 2.36 V, and the rows read:

| Figure | tt | ss at 125 C | ff at -40 C | ss at -40 C, 3.0 V | ss at -40 C, 3.3 V |
|---|---|---|---|---|---|
| nl_pct (%) | 0.121 | 0.151 | 0.210 | 0.223 | 0.135 |
| full_scale_na (nA) | 243.9 | 232.4 | 258.4 | 239.0 | 237.1 |
| settle_na (nA) | 0.416 | 0.215 | 0.347 | | |

The gate rows hold. The stretch row squarer_settling misses on the extracted cells (0.001 to 0.028 nA on the schematic), because the extracted bias cell's lines recover slowly from what the input steps couple into them (classquare:squarer_settling_bias in signoff/pending). io on the real lines is 2.314 uA at tt on the schematic, 0.6 % over the sizing's figure, which tests/test_squarer.py holds within 3 %.

io stays within 0.7 % of its 2.3 uA over the five cases, so the replica tracks. Outside the gate's cases, `--at vdd=3.0,3.6` gave 0.049 to 0.162 % (the worst at ss, 125 C and 3.0 V) with a full scale of 237.9 nA or more, and `--corner ss_hot,ff_cold --at temp=-40,125` gave at most 0.233 % (ff at 125 C and 3.3 V). These are a first look at the crossings, which stay open in signoff/pending.

The cell is 90.22 um wide and 24.90 um high (2,246 um2, the figure squarer.area_um2 of the same run), with 341 fF of wiring capacitance. The PMOS row lies along the bottom in one n-well with cg beside it, and the NMOS row above it holds the units of M1 and M3 interleaved about one centroid, with ra beside them. Over the VSS rail, M2's units and rb stand in two p-wells, each over its own deep n-well ring tied to VDD and each with a tap on its source net (IN for M2, a for rb). mhl and ml stand on the substrate beside them. Each row has its own routing channel, and the nets that cross rows meet on metal3 columns at the right edge.

# CI time

.ci/run installs the Python libraries into a virtual environment, builds the netlists and layouts, and then runs the tests (`make test`) and `signoff run signoff/multiplier_sky130.toml` side by side, because the signoff run's grid benches keep every core busy for most of its time while the tests run ngspice a few runs at a time. The table gives what it measured in a clean clone of commit f96f25e with an empty HOME, on an eight-core machine with nothing else running, under `/usr/bin/time`:

| Step | Seconds |
|---|---|
| venv, netlists and layouts (six Magic runs) | 65 |
| pytest (471 tests and 8 listed misses), beside the signoff run | 2,534 |
| signoff run, beside the tests: drc, lvs and pex 16 s, the benches 2,545 s, the bias-device fault 408 s | 2,954 |
| whole of .ci/run | 3,019 (50 min 19 s) |
| CPU time of the whole, user and system | 20,716 |

The signoff run's benches are 33 grid runs (tt, ss_hot, ff_cold and 30 samples), three grid_slow runs, the supply bench at three corners and the cell benches; the fault reruns the grid at the three corners on the patched copy. Alone on eight cores the tests took 2,278 s (37 min 58 s, 3,110 CPU seconds, at 136 % of one core) in a run beside the crossings' grid runs on the tree of commit cd8351e, and about 1,900 s before this issue's tests were added.

Under `taskset -c 0,1` .ci/run was not run: at the CPU time above it would take at least 10,358 s (173 minutes) on two cores, nearly three times the 60 minutes. What was tried is in "The grid benches" below: no integration setting looser than the chosen one kept the products within 0.05 nA of the reference, so the remaining lever is the generator's switching per clock period (design review, finding 31), which is not redesigned yet (signoff/pending, classquare:grid_cost). A second clean-clone run, of commit a12d14e, took 3,207 s (53 min 27 s: tests 2,722 s, signoff 3,146 s of which the fault took 437 s, 22,219 CPU seconds), so on eight cores .ci/run holds the 60 minutes with 6.5 to 10 minutes to spare.

The previous table, with the tests and the signoff run one after the other under `taskset -c 0,1` at commit f26a29c, gave 1,475 s for pytest and 412 s for the rest, before the bias cell, the supply bench and the grid benches.

The tests took 740 s at commit ed8cc3d. The bias cell's issue added about 735 s of them: the memory reference budget's transient of the assembled cells, two runs of 145,000 Newton iterations and about 90 s each (one step below cell 2's chosen reference, a listed miss), the bias bench at two corners and with a raised leg, the squarer bench with its sizing's io at three values, and the phase tests, which now run the generator on the bias cell. The bias bench is an operating point, run 15 times; its time was not measured alone and is taken as about 1 s a run below. The phase bench now includes the bias cell, and its six runs are still most of the cell benches' time.

One run of the phase bench on the extracted generator at tt and 45 % duty takes 77 s of one core and 153,874 Newton iterations (`rusage totiter` added to the deck that signoff ran in that CI run, under `taskset -c 7`, commit ed8cc3d). It was about 14 s before the generator's repair (82 s for its six runs under `taskset -c 6,7`, commit f9b317c). Its largest step of 0.4 ns, which lets the edge count see a pulse of 0.5 ns, sets most of that cost: with ngspice's default chgtol in place of 1e-16 C the same run took 131,344 iterations and 67 s. The memory bench took 13 s for its 33 runs (`signoff sim signoff/multiplier_sky130.toml memory` under `taskset -c 6,7`, commit d5c5f22). The other benches are unchanged since commit f9b317c, where the same command gave steering 5.8 s (3 runs), squarer_step 3.5 s, squarer 2.4 s and output 1.4 s.

The slowest tests are the squarer's sizing reproduced (235 s), the phase generator's schedule at 1, 5 and 20 ns output steps over six multiplications (123 s, three ngspice runs at once) and the reference budget one step below its figure (105 s), from `pytest --durations` on eight cores on the tree of commit cd8351e.

One memory bench run on the extracted cell takes 0.54 s of one core (commit 96d998a), because signoff loads only the model sections that the netlist uses.

## The supply bench

benches/supply.sp runs the top cell at schematic level through reset and five multiplications (53 us) at a 20 ns output step with chgtol 3e-16 C. One run at tt took 86 s of one core and 102,499 Newton iterations (`signoff sim signoff/multiplier_sky130.toml supply --schematic --corner tt`, alone on an eight-core machine, before the squarer was sized again); with the committed sizing the tt run takes 101,694 iterations on the schematic and 91,372 on the cells' extracted netlists (doc/sky130/supply_report.md). signoff runs it at the three locked corners, about 270 CPU seconds. `classquare supply` runs six at once, in about 4 minutes on eight cores.

The squarer's sizing tests now build the multiplier's supply table: a context of three operating points of the bias bench and the reference budget's rule, and the screen at about 20 s a sizing, most of it the rule. tests/test_supply.py runs two operating points and the table over the 5x5 grid at two cases.

## The grid benches

benches/grid.sp runs the top cell at schematic level through reset and 26 multiplications (263 us) at the 400 kHz clock, benches/grid_slow.sp the same at 100 kHz (1,052 us). Both are written by `classquare benches --kit sky130` from classquare/grid.py, with one set of integration settings.

### Choosing the settings

The settings were chosen against a reference run of benches/grid.sp at a 1 ns step (ngspice's largest step with it) and reltol 1e-5, at tt on the schematic: every one of the 26 products and the offset within 0.05 nA of the reference, and the fit's a within 0.1 %. Each run below is `signoff sim` of a deck that differs from the committed one only in its `.option` and `tran` lines, at tt on the schematic, on the tree of commit e68f1ac with the grid bench added. The reference and the candidates ran six to eight at once on an eight-core machine, so the seconds are wall-clock seconds of one ngspice run with others beside it; the iteration counts are ngspice's own (`rusage totiter`) and do not change between machines.

| Output step, method and tolerances | Newton iterations | Seconds | Largest product difference (nA) | Offset difference (nA) | a difference (%) |
|---|---|---|---|---|---|
| reference: 1 ns, gear, reltol 1e-5, chgtol 3e-16 | 1,334,838 | 861 | | | |
| 20 ns, gear, reltol 1e-4, chgtol 3e-16 (the supply bench's) | 497,651 | 308 | 0.278 | 0.001 | 0.0030 |
| 20 ns, reltol 1e-3 | 235,387 | 159 | no products: VALID rose 29 times, the counter lost its place | | |
| 20 ns, reltol 3e-4 | 381,977 | 242 | 5.059 | 3.725 | 0.5633 |
| 20 ns, reltol 2e-4 | 423,022 | 250 | 4.494 | 4.484 | 0.1888 |
| 20 ns, chgtol 1e-15 | 415,619 | 280 | 4.924 | 4.827 | 0.2622 |
| 20 ns, trap in place of gear | 395,080 | 253 | 3.655 | 2.992 | 0.0919 |
| 100 ns | 483,221 | 311 | 2.807 | 0.013 | 0.1434 |
| 50 ns | 489,558 | 314 | 0.099 | 0.012 | 0.0013 |
| 10 ns | 515,451 | 298 | 2.835 | 0.000 | 0.1330 |
| 5 ns | 554,874 | 334 | 0.042 | 0.035 | 0.0030 |
| 20 ns, chgtol 1e-16 | 581,469 | 336 | 0.051 | 0.002 | 0.0028 |
| **20 ns, gear, reltol 5e-5, chgtol 3e-16 (chosen)** | 575,547 | 341 | 0.037 | 0.006 | 0.0002 |

The errors do not shrink steadily with the step: at 10 and 100 ns a few products moved by 2.6 to 2.8 nA while their neighbours stayed within 0.06 nA. A memory cell's gate holds 1 pF at about 1 V, and a charge error of 0.1 fC at the moment S1 opens is 0.1 mV on the gate, a few nA of held current at its gm. Looser tolerances let such errors through at some edges and not at others, so the choice was made on the tolerance that bounds them everywhere: reltol 5e-5 met the three bounds with the least margin 0.013 nA; 5 ns at reltol 1e-4 met them too, with less margin on the offset. Neither looser reltol nor a larger step saves enough to matter: the generator's edges, not the output step, set the count of time points (design review, finding 31).

grid_slow takes the same settings. Its own reference, benches/grid_slow.sp at a 1 ns step and reltol 1e-5 at tt on the schematic, took 2,916,226 Newton iterations and 2,796 s beside other runs. Against it the chosen settings (654,547 iterations) keep the offset within 0.0006 nA and a within 0.015 %, but not the products: ten of the 26 differ by more than 0.05 nA, the largest 0.54 nA at (-1, 0), and nl_pct reads 0.434 % against the reference's 0.472 %. At 100 kHz the phases are four times longer, and the 20 ns step lets more error through. No other setting was run for grid_slow, so its settings are not chosen yet (signoff/pending, classquare:grid_slow_settings); the stretch row nonlinearity_slow, which gates nothing, is missed under both.

### Cost against the target

The architecture's target is 40 s a grid run on one core on the extracted block. On the schematic the chosen settings take 575,547 Newton iterations and 341 s with other runs beside it; the first grid run, at the supply bench's settings and 497,651 iterations, took 309 s of one core (`/usr/bin/time`, with only the reference run beside it on eight cores). That is eight times the target; the generator's share was measured at 178,000 of the 199,000 iterations of ten multiplications (design review, finding 31). The settings cannot reach the target: every looser setting that saved time moved products by nA. What is left is the generator's switching cost per period, which is a change to the generator (finding 31's first lever: the kill window's and counter's slow transitions) and was not made in this issue. The grid runs therefore stay at their measured cost, and the CI's time is given below with them.

## Extrapolation to the full table

The locked rows need about 280 bench runs (design review, finding 7). SKY130's grid rows are now measured on the schematic at the chosen settings (above): about 340 s a grid run and about 500 s a grid_slow run, each with other runs beside it in `make signoff`, against the architecture's targets of 40 s and 80 s on the extracted block. SG13G2's figures are still the architecture's targets (72 s a grid run, twice that for grid_slow), and 5 s for each column bench run. The 1 s for a memory run on SG13G2 is an estimate from SKY130's 0.54 s. SG13G2's own phase, steering and output benches are not counted.

| Configuration | Runs | Seconds a run | CPU seconds |
|---|---|---|---|
| multiplier_sky130: grid (3 corners, 30 samples), measured on the schematic | 33 | about 340 | 11,200 |
| multiplier_sky130: grid_slow (3 corners), measured on the schematic | 3 | about 500 | 1,500 |
| multiplier_sky130: memory | 33 | 0.54 | 18 |
| multiplier_sky130: squarer and squarer_step | 8 | about 1 | 8 |
| multiplier_sky130: phases (3 corners, 2 duties), steering and output (3 corners each) | 12 | 77, 2 and 0.5 | 470 |
| multiplier_sky130: bias (the locked corners at three supplies, and six crossing cases) | 15 | about 1 | 15 |
| multiplier_sky130: the bias-device fault's grid reruns, measured on the schematic | 3 | about 340 | 1,000 |
| multiplier_sky130: supply (3 corners, schematic) | 3 | 86 | 258 |
| multiplier_sg13g2: grid, grid_slow, memory, fault | 72 | 72, 144, 1, 72 | 3,057 |
| cim_column_sky130 and cim_column_sg13g2: column, pattern, product | 144 | 5 | 720 |
| total | 326 | | 18,246 |

On two cores that is about 152 minutes of simulation, SKY130's grid benches alone about 114, to which the tests and DRC, LVS and extraction of the multiplier add, so the 60 minutes of CI do not close on two cores with these figures; on eight cores SKY130's part closes (the run above). The architecture's CI table gives 600 CPU seconds to the cell benches of both kits, and SKY130's alone now take about 511, most of it the phase bench. This table is renewed whenever a bench changes.

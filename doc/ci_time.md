# CI time

.ci/run installs the Python libraries into a virtual environment, builds the netlists and layouts, and then runs the tests (`make test`) and `signoff run signoff/multiplier_sky130.toml` side by side, because the signoff run's grid benches keep every core busy for most of its time while the tests run ngspice a few runs at a time. It prints each part's CPU time from `/usr/bin/time`, children included. The table gives what it measured in a clean clone of commit 976583b (the rebuilt phase generator) with an empty HOME, on an eight-core machine with nothing else running:

| Step | Seconds | CPU seconds |
|---|---|---|
| venv, netlists and layouts (six Magic runs) | 54 | |
| pytest (517 tests and 10 listed misses), beside the signoff run | 2,589 | 3,329 |
| signoff run, beside the tests: drc, lvs and pex, the benches and the bias-device fault | 2,990 | 17,224 |
| whole of .ci/run | 3,044 (50 min 44 s) | 20,617 |

The signoff run's benches are 33 grid runs (tt, ss_hot, ff_cold and 30 samples), three grid_slow runs, the supply bench at three corners and the cell benches; the fault reruns the grid at the three corners on the patched copy. The grid's settings were chosen again for the rebuilt generator (below): its iterations a run fell from 575,547 to 487,146 at tt, but grid_slow's runs at the 5 ns step now take 778,332 to 804,500 iterations each (654,547 before), so the whole run's CPU time is about what it was with the first generator (20,716 CPU seconds at commit f96f25e).

Under `taskset -c 0,1` a clean clone of the same commit with an empty HOME was started on the same machine and stopped after 88 minutes, because at that pace it could not end within the 120 minutes (and the session had no time left for it). By then the venv, netlists and layouts were built, the tests had passed about two thirds of their 527 cases, and 13 of the signoff run's 33 grid runs had finished; 20 grid runs, the three grid_slow runs, the cell benches and the fault's three grid reruns were still to come. At the eight-core run's 20,617 CPU seconds the two-core run would take about 172 minutes, against the 120 minutes within which a submission can land. The parts that cost most are the grid runs (487,146 Newton iterations each at tt) and grid_slow's (about 800,000); the generator's and the grid's iteration targets that would close the two-core budget are missed (below, and signoff/pending, classquare:grid_cost).

The previous table, with the tests and the signoff run one after the other under `taskset -c 0,1` at commit f26a29c, gave 1,475 s for pytest and 412 s for the rest, before the bias cell, the supply bench and the grid benches.

The tests took 740 s at commit ed8cc3d. The bias cell's issue added about 735 s of them: the memory reference budget's transient of the assembled cells, two runs of 145,000 Newton iterations and about 90 s each (one step below cell 2's chosen reference, a listed miss), the bias bench at two corners and with a raised leg, the squarer bench with its sizing's io at three values, and the phase tests, which now run the generator on the bias cell. The bias bench is an operating point, run 15 times; its time was not measured alone and is taken as about 1 s a run below. The phase bench now includes the bias cell, and its six runs are still most of the cell benches' time.

With the first generator, one run of the phase bench on the extracted generator at tt and 45 % duty took 77 s of one core and 153,874 Newton iterations (`rusage totiter` added to the deck that signoff ran in that CI run, under `taskset -c 7`, commit ed8cc3d). It was about 14 s before the generator's repair (82 s for its six runs under `taskset -c 6,7`, commit f9b317c). Its largest step of 0.4 ns, which lets the edge count see a pulse of 0.5 ns, sets most of that cost: with ngspice's default chgtol in place of 1e-16 C the same run took 131,344 iterations and 67 s. The memory bench took 13 s for its 33 runs (`signoff sim signoff/multiplier_sky130.toml memory` under `taskset -c 6,7`, commit d5c5f22). The other benches are unchanged since commit f9b317c, where the same command gave steering 5.8 s (3 runs), squarer_step 3.5 s, squarer 2.4 s and output 1.4 s.

The slowest tests are the squarer's sizing reproduced (235 s), the phase generator's schedule at 1, 5 and 20 ns output steps over six multiplications (123 s, three ngspice runs at once) and the reference budget one step below its figure (105 s), from `pytest --durations` on eight cores on the tree of commit cd8351e.

One memory bench run on the extracted cell takes 0.54 s of one core (commit 96d998a), because signoff loads only the model sections that the netlist uses.

## The supply bench

benches/supply.sp runs the top cell at schematic level through reset and five multiplications (53 us) at a 20 ns output step with chgtol 3e-16 C. One run at tt took 86 s of one core and 102,499 Newton iterations (`signoff sim signoff/multiplier_sky130.toml supply --schematic --corner tt`, alone on an eight-core machine, before the squarer was sized again); with the committed sizing the tt run takes 101,694 iterations on the schematic and 91,372 on the cells' extracted netlists (doc/sky130/supply_report.md). signoff runs it at the three locked corners, about 270 CPU seconds. `classquare supply` runs six at once, in about 4 minutes on eight cores.

The squarer's sizing tests now build the multiplier's supply table: a context of three operating points of the bias bench and the reference budget's rule, and the screen at about 20 s a sizing, most of it the rule. tests/test_supply.py runs two operating points and the table over the 5x5 grid at two cases.

## The grid benches

benches/grid.sp runs the top cell at schematic level through reset and 26 multiplications (263 us) at the 400 kHz clock, benches/grid_slow.sp the same at 100 kHz (1,052 us). Both are written by `classquare benches --kit sky130` from classquare/grid.py, with one set of integration settings.

### Choosing the settings

The settings were chosen again for the rebuilt generator against a reference run of benches/grid.sp at a 1 ns step (ngspice's largest step with it) and reltol 1e-5, at tt on the schematic: every one of the 26 products and the offset within 0.05 nA of the reference, and the fit's a within 0.1 %. Each run below is plain ngspice in batch, one thread, on a deck that differs from the committed bench only in its `.option` and `tran` lines, at tt on the schematic, on the tree committed as 976583b. Five to ten ran at once on an eight-core machine, so the seconds are wall-clock seconds of one run with others beside it; the iteration counts are ngspice's own (`rusage totiter`) and do not change between machines.

| Output step, method and tolerances | Newton iterations | Seconds | Largest product difference (nA) | Offset difference (nA) | a difference (%) |
|---|---|---|---|---|---|
| reference: 1 ns, gear, reltol 1e-5, chgtol 3e-16 | 1,106,227 | 885 | | | |
| 20 ns, gear, reltol 5e-5, chgtol 3e-16 (the first design's) | 433,788 | 400 | 0.249 | 0.035 | 0.0017 |
| 20 ns, trtol 20 | 340,564 | 303 | 0.576 | 0.041 | 0.0077 |
| 20 ns, reltol 1e-4 | 362,315 | 335 | 0.539 | 0.077 | 0.0235 |
| 20 ns, reltol 2e-5 | 559,024 | 485 | 0.171 | 0.005 | 0.0067 |
| 20 ns, chgtol 1e-16 | 519,507 | 456 | 0.234 | 0.011 | 0.0015 |
| 10 ns | 448,933 | 396 | 0.170 | 0.055 | 0.0022 |
| 5 ns | 493,701 | 442 | 0.059 | 0.023 | 0.0000 |
| 5 ns, reltol 2e-4 | 368,801 | 452 | 0.296 | 0.108 | 0.0059 |
| 5 ns, reltol 1e-4 | 424,557 | 389 | 0.065 | 0.035 | 0.0018 |
| 5 ns, trap, reltol 1e-4 | 357,661 | 432 | 0.339 | 0.199 | 0.0125 |
| 3 ns, reltol 1e-4 | 485,821 | 557 | 0.076 | 0.055 | 0.0011 |
| 2 ns, reltol 1e-4 | 566,157 | 641 | 0.075 | 0.066 | 0.0013 |
| **5 ns, gear, reltol 1e-4, chgtol 1e-16 (chosen)** | 487,146 | 550 | 0.040 | 0.034 | 0.0008 |

The first design's settings miss the reference with the rebuilt generator: its switches close in one event at the late clock, and at a 20 ns step a few products move by 0.17 to 0.58 nA. Only the 5 ns step with chgtol 1e-16 kept every product within the bound. On drafts of the rebuild, chgtol 3e-15 and ngspice's default read the non-linearity at 1.3 to 1.9 % against about 0.3 %, and reltol 1e-4 with chgtol 3e-15 lost the count, so no looser chgtol was run on the committed design.

grid_slow takes the same settings. Against its own reference, benches/grid_slow.sp at a 1 ns step and reltol 1e-5 at tt on the schematic with the rebuilt generator (1,051,015 Newton iterations, 897 s on six otherwise idle cores of the machine beside the two-core CI run), the chosen settings (802,562 iterations, 754 s) keep every product within 0.025 nA, the offset within 0.012 nA and a within 0.0001 %, so they are chosen for grid_slow too. 5 ns at reltol 5e-5 and chgtol 3e-16 kept it within 0.034 nA (807,462 iterations), and the first design's 20 ns settings within 0.096 nA, outside the bound (511,716 iterations).

### Cost against the target

The architecture asks for about 150,000 Newton iterations a grid run at tt on the schematic, and at most 300,000, from CI's two-core budget. With the rebuilt generator the chosen settings take 487,146 (tt), 462,615 (ss_hot) and 491,635 (ff_cold) in the CI run of 976583b, and grid_slow 802,562, 778,332 and 804,500; one tt grid run took 550 s beside nine other runs on eight cores. At the chosen settings the generator alone takes 435,330 over the same 26 multiplications and the other cells on its recorded lines 221,476 (`classquare profile`, doc/phases.md), so the cells alone are over the 150,000 target; at the first design's settings the two take 382,879 and 153,192. At the first design's settings the grid run would take 433,788, but those settings no longer keep the products within 0.05 nA of the reference. Both figures stand in signoff/pending (classquare:grid_cost, classquare:generator_cost).

## Extrapolation to the full table

The table of the locked rows' cost (design review, finding 7) is not renewed for the rebuilt generator here. Its SKY130 grid lines are now about 500 s a run at 5 ns instead of about 340 s at 20 ns, each with other runs beside it, and the whole of .ci/run took 20,617 CPU seconds (above), about the same as before, so the conclusion stands: SKY130 alone does not fit 120 minutes on two cores, and both kits need a grid run near the architecture's 150,000 iterations.

# CI time

.ci/run installs the Python libraries into a virtual environment, runs the tests and runs `signoff run signoff/multiplier_sky130.toml` on the netlists and layouts that it has just built. The table gives what it measured in a clean clone with an empty HOME, held to two cores with `taskset -c 0,1` (commit f26a29c).

| Step | Runs | Seconds |
|---|---|---|
| venv, netlists and pytest (369 tests and 6 listed misses) | | 1,475 for pytest |
| venv, layouts (six Magic runs) and the signoff run, the whole less pytest | | 412 |
| signoff: drc, lvs and pex of memory_cell, squarer, output, steering, phases and bias | | about 20 |
| signoff: the benches on the extracted cells | 68 | 367 |
| whole of .ci/run, the two steps together | | 1,887 |

The tests took 740 s at commit ed8cc3d. The bias cell's issue added about 735 s of them: the memory reference budget's transient of the assembled cells, two runs of 145,000 Newton iterations and about 90 s each (one step below cell 2's chosen reference, a listed miss), the bias bench at two corners and with a raised leg, the squarer bench with its sizing's io at three values, and the phase tests, which now run the generator on the bias cell. The bias bench is an operating point, run 15 times; its time was not measured alone and is taken as about 1 s a run below. The phase bench now includes the bias cell, and its six runs are still most of the signoff run's bench time.

One run of the phase bench on the extracted generator at tt and 45 % duty takes 77 s of one core and 153,874 Newton iterations (`rusage totiter` added to the deck that signoff ran in that CI run, under `taskset -c 7`, commit ed8cc3d). It was about 14 s before the generator's repair (82 s for its six runs under `taskset -c 6,7`, commit f9b317c). Its largest step of 0.4 ns, which lets the edge count see a pulse of 0.5 ns, sets most of that cost: with ngspice's default chgtol in place of 1e-16 C the same run took 131,344 iterations and 67 s. The phase bench is the longest of the cell benches, and its six runs are most of the signoff run's bench time. The memory bench took 13 s for its 33 runs (`signoff sim signoff/multiplier_sky130.toml memory` under `taskset -c 6,7`, commit d5c5f22). The other benches are unchanged since commit f9b317c, where the same command gave steering 5.8 s (3 runs), squarer_step 3.5 s, squarer 2.4 s and output 1.4 s.

The slowest tests are the phase generator's schedule at 1, 5 and 20 ns output steps over six multiplications (97 s, three ngspice runs at once) and the phase bench on the schematic at tt (50 s), from `pytest --durations` on eight cores at commit 9eee640.

One memory bench run on the extracted cell takes 0.54 s of one core (commit 96d998a), because signoff loads only the model sections that the netlist uses.

## The supply bench

benches/supply.sp runs the top cell at schematic level through reset and five multiplications (53 us) at a 20 ns output step with chgtol 3e-16 C. One run at tt took 86 s of one core and 102,499 Newton iterations (`signoff sim signoff/multiplier_sky130.toml supply --schematic --corner tt`, alone on an eight-core machine, before the squarer was sized again); with the committed sizing the tt run takes 101,694 iterations on the schematic and 91,372 on the cells' extracted netlists (doc/sky130/supply_report.md). signoff runs it at the three locked corners, about 270 CPU seconds. `classquare supply` runs six at once, in about 4 minutes on eight cores.

The squarer's sizing tests now build the multiplier's supply table: a context of three operating points of the bias bench and the reference budget's rule, and the screen at about 20 s a sizing, most of it the rule. tests/test_supply.py runs two operating points and the table over the 5x5 grid at two cases.

## Extrapolation to the full table

The locked rows need about 280 bench runs (design review, finding 7). The grid targets are the architecture's and are not measured yet: 40 s a grid run on SKY130 and 72 s on SG13G2 on the extracted block, twice that at the 100 kHz clock of grid_slow, and 5 s for each column bench run. The 1 s for a memory run on SG13G2 is an estimate from SKY130's 0.54 s. SG13G2's own phase, steering and output benches are not counted.

| Configuration | Runs | Seconds a run | CPU seconds |
|---|---|---|---|
| multiplier_sky130: grid (3 corners, 30 samples) | 33 | 40 | 1,320 |
| multiplier_sky130: grid_slow (3 corners) | 3 | 80 | 240 |
| multiplier_sky130: memory | 33 | 0.54 | 18 |
| multiplier_sky130: squarer and squarer_step | 8 | about 1 | 8 |
| multiplier_sky130: phases (3 corners, 2 duties), steering and output (3 corners each) | 12 | 77, 2 and 0.5 | 470 |
| multiplier_sky130: bias (the locked corners at three supplies, and six crossing cases) | 15 | about 1 | 15 |
| multiplier_sky130: supply fault rerun | 3 | 40 | 120 |
| multiplier_sky130: supply (3 corners, schematic) | 3 | 86 | 258 |
| multiplier_sg13g2: grid, grid_slow, memory, fault | 72 | 72, 144, 1, 72 | 3,057 |
| cim_column_sky130 and cim_column_sg13g2: column, pattern, product | 144 | 5 | 720 |
| total | 326 | | 6,226 |

On two cores that is about 50 minutes of simulation, to which the tests (1,475 s on two cores at commit f26a29c) and DRC, LVS and extraction of the multiplier add more than 12 minutes, so the 60 minutes of CI do not close on two cores with these figures. The architecture's CI table gives 600 CPU seconds to the cell benches of both kits, and SKY130's alone now take about 511, most of it the phase bench. This table is renewed whenever a bench changes.

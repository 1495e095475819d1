# CI time

.ci/run installs the Python libraries into a virtual environment, runs the tests and runs `signoff run signoff/multiplier_sky130.toml` on the netlists and layouts that it has just built. The table gives what it measured in a clean clone with an empty HOME, held to two cores with `taskset -c 0,1` (commit f4e26f2).

| Step | Runs | Seconds |
|---|---|---|
| venv, netlists and pytest (274 tests) | | 698 |
| `make signoff`: layouts (five Magic runs) and the signoff run | | 160 |
| signoff: drc, lvs and pex of memory_cell, squarer, output, steering and phases | | about 9 |
| signoff: the benches on the extracted cells | 53 | 149 |
| whole of .ci/run, the two steps together | | 858 |

Each bench alone, by `signoff sim signoff/multiplier_sky130.toml BENCH` on the extracted cells under `taskset -c 6,7` (commit f9b317c): phases 82 s (6 runs of 23 us, three corners at two duties), memory 15 s (33 runs), steering 5.8 s (3 runs), squarer_step 3.5 s, squarer 2.4 s and output 1.4 s. The phase bench is now the longest.

One memory bench run on the extracted cell takes 0.54 s of one core (commit 96d998a), because signoff loads only the model sections that the netlist uses.

## Extrapolation to the full table

The locked rows need about 280 bench runs (design review, finding 7). The grid targets are the plan's and are not measured yet: 12 s a grid run on SKY130 and 18 s on SG13G2, four times that at the 100 kHz clock of grid_slow, and 5 s for each column bench run. The 1 s for a memory run on SG13G2 is an estimate from SKY130's 0.54 s.

| Configuration | Runs | Seconds a run | CPU seconds |
|---|---|---|---|
| multiplier_sky130: grid (3 corners, 30 samples) | 33 | 12 | 396 |
| multiplier_sky130: grid_slow (3 corners) | 3 | 48 | 144 |
| multiplier_sky130: memory | 33 | 0.54 | 18 |
| multiplier_sky130: squarer and squarer_step | 8 | about 1 (41 runs with memory took 20 s on two cores) | 8 |
| multiplier_sky130: phases (3 corners, 2 duties), steering and output (3 corners each) | 12 | 27, 2 and 0.5 | 174 |
| multiplier_sky130: supply fault rerun | 3 | 12 | 36 |
| multiplier_sg13g2: grid, grid_slow, memory, fault | 72 | 18, 72, 1, 18 | 897 |
| cim_column_sky130 and cim_column_sg13g2: column, pattern, product | 144 | 5 | 720 |
| total | 308 | | 2,393 |

On two cores that is about 20 minutes of simulation, to which DRC, LVS and extraction of the multiplier and the tests add an estimated 10 minutes, within the 60 minutes of CI. This table is renewed whenever a bench changes.

# classquare

classquare sizes switched-current (SI) circuits from hand equations, renders their netlists from Jinja2 templates, checks them in ngspice and draws them as Magic Tcl. Its proof is the four-phase quarter-square SI multiplier on SKY130 and SG13G2 at 3.3 V and microwatt bias, and a compute-in-memory column read through the same memory cell. The cells built so far on SKY130 are the SI memory cell (doc/memory_cell.md), the squarer (doc/squarer.md), the output cell (doc/output.md), the phase generator (doc/phases.md), the input steering (doc/steering.md) and the bias cell (doc/bias.md), and the top cell that wires them is measured at schematic level over the 5x5 input grid and for its supply (doc/multiplier.md); its layout is a later step.

## On a fresh machine

    make          # builds the SKY130 netlists and layout and signs them off
    make test     # runs the tests

`make` creates a virtual environment in `.venv` with the Python libraries and runs `signoff run signoff/multiplier_sky130.toml` on what it has just built. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed, with its reason, in signoff/pending, which also lists every part of the specification that is not built yet.

## Tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off: DRC, LVS, extraction and the benches over corners and mismatch |
| ngspice 45 | simulation, run in batch through spicelib |
| Magic 8.3 with the kit's magicrc | layout from the generated Tcl, GDS output |
| Netgen, KLayout | called by signoff for LVS and DRC |
| Python 3.11 | numpy, scipy, optuna, jinja2 and spicelib, all installed from PyPI into `.venv` |

The process kits are found through `$PDK_ROOT` (sky130A, ihp-sg13g2).

## Commands

| Command | Output |
|---|---|
| `classquare characterise --kit sky130` | designs/sky130/devices.toml, the fitted device model |
| `classquare size --kit sky130` | designs/sky130/memory_cell.toml and doc/sky130/memory_cell_report.md |
| `classquare size --kit sky130 --cell squarer [--cap UA]` | designs/sky130/squarer.toml and doc/sky130/squarer_report.md, by optuna, its supply screened on the multiplier's table (doc/multiplier.md); needs `make netlists` and designs/sky130/supply_measured.toml (about 25 minutes on eight cores at commit d385321, most of it the screen's reference rule) |
| `classquare size --kit sky130 --cell CELL` for output, steering and phases (all cells: `make size`) | designs/sky130/CELL.toml and doc/sky130/CELL_report.md; phases reads the memory cell's sizing, so it is sized after it |
| `classquare size --kit sky130 --cell bias` | designs/sky130/bias.toml and doc/sky130/bias_report.md, after the squarer and the memory cell are sized and `make netlists` has run, because the reference budget runs the assembled cells (10 minutes on three cores at commit 43b288e) |
| `classquare study --kit sky130 --cell squarer` (`make study`) | doc/sky130/squarer_study.md, the squarer's recorded attempts and TPE against random search (about 30 minutes on eight cores) |
| `classquare size --kit sky130 --cell multiplier` | designs/sky130/multiplier.toml and doc/sky130/multiplier_report.md: the input order and VOUT at the centre of the summing node's window, which it prints |
| `classquare supply --kit sky130 --extracted build/signoff/multiplier_sky130/netlists` | the supply bench on the schematic and on the cells' extracted netlists of a signoff run at the three locked corners, designs/sky130/supply_measured.toml (the generator's branch and what extraction adds), doc/sky130/supply_report.md (the tool's table against the bench) and the test cases in tests/cases/supply; after `make signoff` (4 minutes on six cores) |
| `classquare benches --kit sky130` | benches/grid.sp and benches/grid_slow.sp, the multiplier's grid benches at the 400 and 100 kHz clocks, from classquare/grid.py (their integration settings are in doc/ci_time.md) |
| `classquare headroom --kit sky130` | the supply bench on the schematic at ff, -40 C and 3.6 V against the tool's table and node voltages, doc/sky130/headroom_report.md and tests/cases/supply/ff_cold_3.6v.txt; after `make netlists` (about 2 minutes on two cores); it exits with an error while a branch or node misses |
| `classquare render --kit sky130 [--cell CELL]` (`make netlists`) | build/sky130/netlist/CELL.spice and the views that its benches and sizing include |
| `classquare draw --kit sky130 [--cell CELL]` (`make layout`) | build/sky130/layout/CELL.tcl and .mag, build/sky130/gds/CELL.gds |
| `classquare schedule --kit sky130 --cell phases` | the phase generator's edges over 26 multiplications at output steps of 1, 5 and 20 ns, compared with the 1 ns run (8 minutes on three cores at commit 9bfff98), after `make netlists` |
| `classquare profile --kit sky130 --cell phases` or `--cell cells` | the Newton iterations and time points a clock period of the generator alone, or of the other cells driven by the generator's recorded lines, over the grid bench's 26 multiplications at its settings, by window within the period, with the nodes that cross VDD/2 in each (`--markdown` for doc/phases.md); after `make netlists` (about 6 minutes and 1 minute of one core) |
| `python -m classquare.rails RAW` | the largest excursion of any of the phase generator's nodes past VDD or VSS in a phase bench's rails.raw, in mV; signoff runs it after each phase bench |
| `make signoff` | build/signoff/multiplier_sky130/report.json |

A wrong kit name, a garbled or missing sizing file and a missing tool stop a command with an error that names them, and leave what was built before in place.

## Layout of the repository

| Folder | Contents |
|---|---|
| classquare/ | the Python package; classquare/cells holds each cell's sizing module and classquare/kits the kit data |
| classquare/layout/ | the layout generator that writes Magic Tcl |
| templates/KIT/ | netlist templates, one a cell |
| designs/KIT/ | generated sizing files and fitted device data, committed |
| benches/ | ngspice decks that signoff runs on extracted netlists |
| signoff/ | sign-off configurations, the locked limits and the list of open items |
| doc/ | cell descriptions, the design review table and CI times |
| tests/ | pytest tests; test inputs written here are in tests/cases |

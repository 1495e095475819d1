Design review
=============

The design review of the architecture found the faults below, a second review of the plan added four cases, a review of the work items for the squarer, phases, steering and output cells added five more, a review of the multiplier's work items and a transient probe of the assembled cells added two that concern the phase generator, the review after the generator's repair three that concern the supply, and the grid benches' cost is covered in its own section below. Each row gives the failing case, its severity, the fix or the reason for none, and the test or run that covers it. Where the part is not built yet, the row names the step that will cover it and the item stays in signoff/pending.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The paper's law Im = Io + Ii^2/4Io was paired with the thesis's range of 4 Io per device, so the squarer cut off at 2.5 uA (28 % non-linearity at Ix = Iy = 2 uA).
     - serious
     - The paper's form throughout, range 2 Io, Io at least 2.5 uA with 15 % left in the weaker device at +/-4 uA.
     - The law in classquare/equations.py carries the paper's form at r3 = 1 (tests/test_squarer.py). The sizing keeps io at or above the least io that leaves the weaker device 15 % at 4 uA (squarer.weakest_io, tested), and benches/squarer.sp sweeps the input over the nine sums to 4 uA at every case.
   * - 2
     - The supply budget did not close at Ix = Iy = -2 uA (14.6 to 18.6 uA against 15 uA).
     - serious
     - Phase-by-phase budget, class-AB dump, replica at Io/4, no output bias, cell 2's reference counted, k as a lever, current as a hard cap.
     - The squarer's sizing holds the multiplier's supply table (classquare/supply.py) at its worst grid point, with what extraction adds, under a cap at the 14.0 uA supply budget (doc/sky130/squarer_report.md; the cap is tested just past its limit). The table agrees with the top cell's supply bench branch by branch (finding 30, tests/test_supply.py). The rows are supply_budget on the top cell and multiplier_sky130:spec:supply_current, which needs the grid bench (step 3).
   * - 3
     - Squarer non-linearity at microamp bias passed tt and failed ss at 125 C.
     - serious
     - Worst-corner objective and a design gate of 0.5 % with an ideal memory before the other cells.
     - The optuna objective is the worst of five cases (the three locked corners, and ss at -40 C at 3.0 and 3.3 V). Rows squarer_nonlinearity and squarer_nonlinearity_cold on the extracted squarer; doc/squarer_study.md.
   * - 4
     - A memory cell with only a source reference cuts off at -2 uA (about 100 % error).
     - serious
     - memory_cell has a PMOS regulated-cascode source reference and an NMOS sink reference, each with its own bias port (REFP, REFN), so it stores either sign.
     - benches/memory.sp at +2 and -2 uA, rows memory_error and memory_error_mismatch; tests/test_review_cases.py.
   * - 5
     - A 1:1 output mirror cannot pass a product of either sign, and a biased mirror adds its mismatch to the offset.
     - serious
     - A transmission gate from the summing node to IOUT, no standing bias in the output path.
     - The output cell (doc/output.md): two transmission gates and nothing else in the path. The grid bench is not built yet.
   * - 6
     - A triode memory transistor needs more headroom than the window leaves.
     - serious if adopted
     - Every memory transistor stays saturated. The memory cell's sizing keeps mm's VDS margin at 100 mV or more at every corner and both written currents.
     - The design report (doc/sky130/memory_cell_report.md); the node-window check at 3.0 V is classquare:supply_headroom_check.
   * - 7
     - About 280 bench runs at 30 s do not fit the 60-minute CI on two cores.
     - serious
     - A CI time table with a time budget for every bench.
     - doc/ci_time.md and the CI run itself.
   * - 8
     - The injected charge of a 0.42/0.5 um switch was 0.49 fC, not 0.2 fC, and gm at the forced VSG was half the estimate.
     - serious
     - Charge equation with the overlap term, gm at the forced VGS, C1 from tau at the smallest current, the references counted.
     - tests/test_equations.py against a one-switch transient (20 %); tests/test_memory.py against .op.
   * - 9
     - A 100 ns gap between S2 and S1 was 1.25 tau, so 29 % of the kick was frozen in.
     - minor
     - S2's lead over S1 is at least five computed time constants of C1 at the smallest current and the worst corner.
     - The design report's settling table; row phases_s2_lead; benches/memory.sp at every corner.
   * - 10
     - Doubling the V2 stack's diodes lowers the squarer current, so that fault could not fail the current row.
     - minor
     - The fault doubles the source that sets the stack's current.
     - The [[fault]] bias_device_doubled in signoff/multiplier_sky130.toml (tests/faults/bias_device_doubled.patch doubles mb's W) fails spec:supply_current on the schematic: 15.84, 16.68 and 15.08 uA at tt, ss_hot and ff_cold against 15 uA (doc/multiplier.md).
   * - 11
     - The PMOS Bult squarer reached only 1.9 to 2.1 % on SKY130.
     - serious
     - NMOS squarer with M2 in an isolated p-well on SKY130, PMOS on SG13G2, and memory cells of the squarer's polarity. The SKY130 memory cell is NMOS.
     - templates/sky130/squarer.spice.j2 (M2 and the replica's rb each in a p-well over deep n-well, bulk on source); the squarer rows on the extracted layout.
   * - 12
     - With the mirror diode in place the squarer's output node sat too low and the figure rose to 1.05 to 1.38 %.
     - serious
     - The mirror input is held at a tuned voltage and is part of the objective, at 3.0 and 3.6 V too.
     - The mirror input's gate is driven by a holder (mhs, mhl) so that the output node sits at a set voltage, which optuna tunes with the rest. The objective includes ss at -40 C and 3.0 V, and the sizing solves the holder at 3.6 V in its supply case. The squarer rows; doc/squarer_study.md.
   * - 13
     - The supply table charged the NMOS squarer with the PMOS squarer's current.
     - serious
     - One table per kit and polarity.
     - classquare/cells/squarer.py computes the NMOS squarer's own table, checked against an ngspice operating point (tests/test_squarer.py). The multiplier's check is classquare:supply_headroom_check.
   * - 14
     - A quarter-width V2 replica did not track Io over the corners.
     - serious
     - M1 and M2 of the replica are repeated unit devices.
     - The replica's ra and rb must equal one unit of M1 and M2 in the sizing file, and benches/squarer.sp prints io_ua at every case. The bias cell (step 3) and classquare:operating_point_check are open.
   * - 15
     - The doubled-W fault named an NMOS sink that the SKY130 replica does not have.
     - moderate
     - The fault names the bias device per kit.
     - On SKY130 the patch names mb, the PMOS source that feeds the replica, and the [[fault]] bias_device_doubled is caught on the schematic (doc/multiplier.md); SG13G2's entry comes with its configuration.
   * - 16
     - A VDD/2 load sits at the edge of the summing node's window.
     - moderate
     - VOUT is set by the tool at the window's centre. The memory bench reads into 1.3 V, inside both cascodes' windows at every corner (doc/sky130/memory_cell_report.md).
     - The grid bench is not built (step 3); classquare:crossings.
   * - 17
     - The feedthrough arithmetic was low by a factor of seven.
     - minor
     - Corrected, and the dummy switch must cancel at least half.
     - tests/test_equations.py; the memory_error rows.

Second review
-------------

The second review read the plan and the specification without simulating. Each case was run where the part exists, and otherwise its rule was written into the open item that will build it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Case
     - Outcome
     - Fix or rule
     - Covered by
   * - 1
     - With the budgeted 1.5 uA standing reference, storing 2 uA of the sign that the reference must supply cuts the memory transistor off, and a larger reference drawn into both instances breaks the 15 uA budget.
     - held, fixed in the cell
     - memory_cell has its own reference-bias ports (REFP for the source reference, REFN for the sink reference), so each instance gets its own current. The memory bench runs the source reference at 4 uA. In the multiplier, cell 1's reference is to be near zero and cell 2's small, and both are to be budgeted.
     - tests/test_review_cases.py (1.5 uA gives a memory error far over the limit at tt); classquare:reference_budget for the multiplier's budget.
   * - 2
     - The chosen SKY130 squarer misses 1 % at ss, -40 C and 3.0 V, where no locked row looks.
     - built
     - The squarer's objective includes ss at -40 C at 3.0 and 3.3 V, and its own row holds them to 0.6 % (1.0 % less the memory's share).
     - squarer_nonlinearity_cold and squarer_full_scale_cold in signoff/multiplier_sky130.toml.
   * - 3
     - IOUT has opposite polarity on the two kits and no row sees it.
     - built on SKY130
     - The port table, datasheet and model must give the positive direction of IX, IY and IOUT per kit, and the grid bench must fail when the fitted a has the wrong sign.
     - On SKY130: doc/multiplier.md's port table gives IX and IY into the block and IOUT out of it, so the fitted a is positive; the own row multiplier_full_scale holds grid.full_scale_na at 200 nA or more, and tests/test_grid.py runs the grid bench on a stand-in whose products have the wrong sign or half the size and finds the figure under the row. SG13G2, the datasheet and the model are not built yet (classquare:sg13g2, classquare:datasheet, classquare:verilog_a).
   * - 4
     - A column INL bench that turns rows on in order can pass while another word with the same count fails.
     - not built yet
     - In every corner and sample, each row is measured alone, each count is read with its strongest and with its weakest rows, and the largest error is printed as inl_lsb.
     - classquare:column_inl_words.

Review of the work items
------------------------

Before the squarer and the phases, steering and output cells were built, the work items were read against the requirements and the plan by hand calculation.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 18
     - Nothing disconnected memory cell 2 from the summing node, so the output phase gave f(x+y) - f(y): 100 nA at (2, 0) against the 20 nA offset limit.
     - serious
     - The output cell holds cell 2's gate, driven by the generator, switching only while cell 1 holds.
     - The output cell's cell 2 gate (doc/output.md) with rows output_cell2_leakage and output_cell2_on_resistance; the generator's G2 with row phases_cell2_gate (G2 switches at least 20 ns inside cell 1's hold); the grid bench's offset rows are not built yet.
   * - 19
     - S2 opening at CLK's falling edge leaves about 1.23 us of settling where the memory bench assumes 1.7 us (0.33 % residual at ss and 125 C, 0.56 % at a 45 % high time).
     - serious
     - CLK duty of 45 to 55 %, the first sub-phase covering seven time constants of C1 and C2 and S2's lead five of C1, the memory bench at the generator's edges.
     - The memory cell's C1 and C2 are sized from the sub-phases (doc/sky130/memory_cell_report.md), the generator's S2 delay from the cell's needs (doc/sky130/phases_report.md), rows phases_first_subphase and phases_s2_lead at 45 and 55 % duty, and benches/memory.sp at the extracted generator's edges at ss, 125 C and 45 % duty.
   * - 20
     - The dump holder was asked for 2 uA, but one phase of every order sends both inputs to the dump (4 uA).
     - serious
     - Holder range 4 uA, and the steering bench drives all nine joint combinations.
     - benches/steering.sp drives all nine joint combinations through the four phases; rows steering_dump_node and steering_standing_current on the extracted cell (doc/steering.md), and the holder's reach at 4 uA in doc/sky130/steering_report.md.
   * - 21
     - The steering bench's stand-in, a bare diode of M1's size, sat far from the squarer's input node.
     - serious
     - The sized squarer's netlist is the steering bench's load.
     - benches/steering.sp loads the steering cell with the sized squarer's netlist and its bias stand-in; signoff supplies both cells' extracted netlists.
   * - 22
     - The law and the gate held only at r3 = 1. At r3 = 0.6 the zero-input output and the Ii^2 coefficient are 20 % under the paper's form and full scale falls to 160 nA.
     - serious
     - The law carries r3, and a full-scale row holds the product at Ix = Iy = 2 uA at 200 nA or more in every case of the gate.
     - equations.squarer_law with its test at r3 = 1 and 0.6, the law against ngspice at the sized r3 (tests/test_squarer.py), rows squarer_full_scale and squarer_full_scale_cold.

Review of the multiplier items and the multiplier probe
-------------------------------------------------------

Before the bias cell, the top cell and the whole layout were built, the plan and the work items were read against what the extracted cells had measured, and a transient probe of the assembled cells at schematic level (shared/probes/multiplier_probe.py, stand-in bias lines, tt) was run. Findings 24 and 29 concern the phase generator, and 23, 25 and 27 the bias cell. Findings 26 and 28 belong to the top cell and its layout, and are added with them.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 24
     - With S1 of both cells and cell 2's gate open in reset, the gates fall to about 0.27 V and the first product after RESET_N reads about 3 nA wrong at ss and 125 C while VALID flags it.
     - serious
     - The generator closes S1 of both cells and cell 2's gate, and keeps both S2 closed, from reset until the first kill window after RESET_N rises, so the cells sit on SUM as diodes. VALID flags the first product, whose three writes start from settled gates.
     - Row phases_reset (benches/phases.sp holds RESET_N low over a whole clock period and counts the lines away from their reset level) at the three corners and both duties on the extracted generator; tests/test_phases.py on the schematic at tt. The grid bench multiplies its first point, (-2, -2) uA, once more at the end of its run, and the own row grid_history holds the two products within 0.5 nA at the three locked corners (tests/test_grid.py checks the bench's arithmetic on a stand-in whose first product is 0.6 nA apart).
   * - 29
     - The generator pulsed S1A for about 0.7 ns at the start of phase 2, because the kill window ended about 0.4 ns after the late clock while the counter's decode for cell 1 took about a nanosecond. Cell 1 then held 92 to 117 nA more than it wrote.
     - serious
     - The kill window's delay stages are slow on the edge that ends it, so the window outlasts the decode by 4.4 to 9.7 ns on the extracted generator (`make signoff` at commit c11fc6d). Each S2 opens only while its own S1 is closed and holds itself open until the late clock, so no line follows the decode while the count moves. The phase bench counts every crossing of every line.
     - Row phases_edges (exactly 0 unscheduled pulses in the second multiplication, with a largest step of 0.4 ns) and the printed kill_margin_ns, at the three corners and both duties on the extracted generator; tests/test_phases.py (a 1 ns pulse on each line fails the row; the schedule at 1, 5 and 20 ns output steps); the multiplier probe without its filter.
   * - 23
     - Cell 2's reference had to rise, not fall: its memory transistor must settle through C1 and C2 in seven time constants within the generator's shortest first sub-phase, which needs about 1.76 uA of net reference at -0.13 uA stored, and the supply table then ran over the 14.5 uA cap.
     - serious
     - classquare/references.py computes each instance's least net reference from the squarer's law at every corner: 15 % above cut-off, every device of the cell 100 mV from saturation, and the settling rule at the repaired generator's measured sub-phases (1.301 us and 0.823 us, extracted). Cell 1 needs none and cell 2 1.65 uA. A transient from RESET_N at ss, 125 C and 45 % duty would let cell 2 go down to 1.25 uA on its write error (0.4 nA budget) and first product (0.5 nA), but its cascode mc keeps 100 mV only from 1.65 uA at ss and -40 C, so 1.65 uA stands. The bias cell's REFP2 is trimmed so that the net holds at every kit corner, and its legs enter the supply table in doc/sky130/squarer_report.md.
     - tests/test_references.py (the rule one step below its figure; the least current in both orders; the history and write-error limits; one step below the chosen reference in ngspice, a listed miss because 1.60 uA meets both figures); the supply table's bias rows.
   * - 25
     - The stand-in sized the BIASQ diode from mb's own width, so a patch doubling mb doubled the diode too and mb still carried 0.575 uA, which masked the bias-device fault.
     - serious
     - The BIASQ diode lives in designs/sky130/bias.toml. The bias sizing takes the squarer's io and held node as targets and trims the diode in ngspice; the rendered bias netlist reads bias.toml alone.
     - tests/test_bias.py renders the bias cell with mb doubled in a copy of the squarer's sizing and finds its netlist unchanged; the squarer's io on the real lines within 3 % of io_ua (tests/test_squarer.py). The [[fault]] bias_device_doubled on spec:supply_current is caught on the schematic (doc/multiplier.md).
   * - 27
     - With the squarer's held node fixed to VSS, mi's and mhs's margins add to VSG(mi), about 710 mV at ss and 125 C, and mhs had -60 mV at 3.6 V.
     - moderate
     - VREF is VDD less one VGS of an isolated NMOS diode and one VSG of a replica of mhs, so the node rides VDD at VDD less VGS(vn), and both margins stay nearly constant from 3.0 to 3.6 V. The node sits at the squarer's 2.36 V at tt and 3.3 V and no lower than the law's floor of 1.9 V at 3.0 V.
     - Rows bias_node_window (the locked corners at 3.0, 3.3 and 3.6 V), bias_node_window_cold (ss, -40 C) and bias_node_window_fast_hot (ff, 125 C); tests/test_bias.py (a node just past each edge of the window rejected at 3.0 and 3.6 V).

Review after the generator's repair
-----------------------------------

The multiplier probe, run without its filter on the schematic and on the cells' extracted netlists at the three locked corners, found that the block multiplies and that its supply and its grid's cost are the faults left. Finding 30 and the two that the next review added to it (32 and 36) concern the supply and are covered here; finding 31 belongs to the grid benches.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 30
     - The tool's supply table named (+2, +2) the worst grid point and added the cells to 13.3 uA there, while the assembled cells drew 14.8 to 15.0 uA at (-2, -2) extracted: the dump node was a constant 2.5 uA, so an input drawn out of the block and fed from VDD through the dump node was not counted by its sign.
     - serious
     - The top cell and its supply bench (benches/supply.sp, five points after reset). The table (classquare/supply.py) gives each branch from its devices' currents phase by phase, the dump node by the sign of the dump current in each phase, on the bias cell's lines from ngspice; it agrees with the bench branch by branch (doc/sky130/supply_report.md). Own row supply_budget of 14.0 uA at every locked corner.
     - tests/test_supply.py: the table against the bench at tt and at ff, -40 C and 3.3 V; the inputs' sign ignored or swapped fails it and moves the worst point to (+2, +2); a doubled branch fails it. Row supply_budget on the schematic (its figures and the extracted cells' in doc/multiplier.md).
   * - 32
     - A table corrected to the schematic and a cap applied to it would not see the 1.15 uA that extraction adds, so the squarer would not be sized again for the extracted block.
     - serious
     - The table carries one measured branch for what extraction adds at each locked corner (the extracted cells' assembly less the schematic), and the squarer's sizing applies its cap to the table with it.
     - designs/sky130/supply_measured.toml from `classquare supply`; tests/test_squarer.py (the screen rejects a sizing just past the cap).
   * - 36
     - No row judged the supply over the 30 mismatch samples, and BIASQ's mismatch moves Io and the supply with it.
     - serious
     - Own row supply_current_mismatch: grid.idd_ua at most 15 uA in each of 30 samples.
     - The row is in signoff/multiplier_sky130.toml and stays in signoff/pending until the grid bench exists; the supply bench's spread over 30 samples is in doc/multiplier.md.

Grid benches
------------

Finding 26 of the first review's second round and finding 31 of the review after the generator's repair concern the cost of the grid benches, which the top cell's grid runs measure.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 26
     - CI on two cores does not fit: the extracted generator alone takes about 0.41 s a simulated microsecond at a 20 ns step, so SKY130's grid runs alone are thousands of CPU seconds.
     - serious
     - A 40 s target a SKY130 grid run on the extracted block, settings proven against a 1 ns reference, and no run dropped where the target is not reached.
     - The grid benches' settings were chosen against a reference run at a 1 ns step and reltol 1e-5 (doc/ci_time.md, with every candidate's iterations and differences). On the schematic the chosen settings take 575,547 Newton iterations a grid run, eight times the target's cost, and every looser setting tried moved products by nA; the target is not reached and stands in signoff/pending (classquare:grid_cost). No run was dropped. .ci/run runs the tests beside the signoff run; its time on eight cores is in doc/ci_time.md, and its time on two cores was not measured and is estimated there from its CPU seconds.
   * - 31
     - A grid run costs far more than the CI plan's 40 s, and most of its time points are the generator's.
     - serious
     - The grid benches keep chgtol at 3e-16 C and record Newton iterations; the generator's simulated cost per clock period becomes a figure that it is designed for.
     - benches/grid.sp and grid_slow.sp print ngspice's iteration counts, and doc/ci_time.md records them for the reference and every candidate setting. The generator was rebuilt for its cost per period (next section).


The generator's rebuild
-----------------------

The review of the generator item restated the CI budget on two cores (finding 37) and each memory instance's settling need (finding 40), and finding 31 was taken up by the rebuild. `classquare profile` splits a run's time points and Newton iterations by window within the clock period, and doc/phases.md gives both designs' profiles.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 31
     - The generator is most of a grid run's cost, in two windows of about 2 ns a period, and its kill window's long stages overshoot the rails.
     - serious
     - The generator is rebuilt without a kill window: an early and a late count of static latches, a switch closed only while both select it, ramps sensed against a weak load.
     - `classquare profile --kit sky130 --cell phases` on both designs (doc/phases.md): 527,446 Newton iterations over the grid's 26 multiplications for the first design, 382,879 for the rebuild at the grid's former settings, 87 and 70 crossings a period. The targets (100,000 and 250,000) are missed and stand in signoff/pending (classquare:generator_cost). The rail row phases_rail_mv is built and missed (signoff/pending).
   * - 37
     - CI could not close on two cores: 20,716 CPU seconds at 4f4660e, about 173 minutes.
     - serious
     - One two-core budget for the finished plan, a grid target of 150,000 Newton iterations at tt with 300,000 the most for SKY130 alone, and the grid's tolerances counted as a lever.
     - The grid's settings were chosen again for the rebuilt generator against a 1 ns, reltol 1e-5 reference (doc/ci_time.md): 5 ns, gear, reltol 1e-4, chgtol 1e-16 C, 487,146 Newton iterations, every product within 0.040 nA. No looser setting kept the products within 0.05 nA. The grid is over 300,000 (classquare:grid_cost), and .ci/run's two-core time is given in doc/ci_time.md.
   * - 40
     - The settling need was stated two ways, and removing the S2 delay would have cost cell 2's reference 0.35 to 0.77 uA of supply.
     - serious
     - Each instance's need is stated at its own reference; the S2 delay stays and is set for a longer first sub-phase.
     - The S2 delay is sized for 0.35 to 0.45 us (doc/sky130/phases_report.md). The phase bench on the extracted rebuild, at the three corners and at the crossings (ss and ff at -40 and 125 C, 3.0 and 3.6 V, both duties), keeps the first sub-phase 16.5 ns over the memory bench's 1.20 us at its least (ff, 125 C, 45 %), where the first design was 51 ns short, and the S2 lead 52.5 ns over 0.468 us at its least (ss, -40 C, 55 %). The rows hold the memory bench's need, not each instance's (signoff/pending, classquare:phase_needs).
   * - 42
     - On the extracted cells the generator's loads on BIASN move IOUT at CLK's fall and at the S2 delay's end, while VALID is high.
     - serious
     - Not mended. The ports tables say where to read IOUT.
     - None yet (signoff/pending, nonlinearity)

Design review
=============

The design review of the architecture found the faults below, and a second review of the plan added four cases. Each row gives the failing case, its severity, the fix or the reason for none, and the test or run that covers it. Where the part is not built yet, the row names the step that will cover it and the item stays in signoff/pending.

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
     - Not built: the squarer equations and bench (step 2, classquare:squarer).
   * - 2
     - The supply budget did not close at Ix = Iy = -2 uA (14.6 to 18.6 uA against 15 uA).
     - serious
     - Phase-by-phase budget, class-AB dump, replica at Io/4, no output bias, cell 2's reference counted, k as a lever, current as a hard cap.
     - Not built: classquare:supply_headroom_check and multiplier_sky130:spec:supply_current (step 3).
   * - 3
     - Squarer non-linearity at microamp bias passed tt and failed ss at 125 C.
     - serious
     - Worst-corner objective and a design gate of 0.5 % with an ideal memory before the other cells.
     - Not built: classquare:squarer_study (step 2).
   * - 4
     - A memory cell with only a source reference cuts off at -2 uA (about 100 % error).
     - serious
     - memory_cell has a PMOS regulated-cascode source reference and an NMOS sink reference, each with its own bias port (REFP, REFN), so it stores either sign.
     - benches/memory.sp at +2 and -2 uA, rows memory_error and memory_error_mismatch; tests/test_review_cases.py.
   * - 5
     - A 1:1 output mirror cannot pass a product of either sign, and a biased mirror adds its mismatch to the offset.
     - serious
     - A transmission gate from the summing node to IOUT, no standing bias in the output path.
     - Not built: the output cell and the grid bench (step 3).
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
     - S1 opens 0.5 us after S2, at least five computed time constants at the smallest current and every corner.
     - The design report's tau column; benches/memory.sp at every corner.
   * - 10
     - Doubling the V2 stack's diodes lowers the squarer current, so that fault could not fail the current row.
     - minor
     - The fault doubles the source that sets the stack's current.
     - Not built: classquare:fault_bias_device (step 3).
   * - 11
     - The PMOS Bult squarer reached only 1.9 to 2.1 % on SKY130.
     - serious
     - NMOS squarer with M2 in an isolated p-well on SKY130, PMOS on SG13G2, and memory cells of the squarer's polarity. The SKY130 memory cell is NMOS.
     - Not built: classquare:squarer_study; the memory cell's polarity is in templates/sky130/memory_cell.spice.j2.
   * - 12
     - With the mirror diode in place the squarer's output node sat too low and the figure rose to 1.05 to 1.38 %.
     - serious
     - The mirror input is held at a tuned voltage and is part of the objective, at 3.0 and 3.6 V too.
     - Not built: classquare:squarer_study.
   * - 13
     - The supply table charged the NMOS squarer with the PMOS squarer's current.
     - serious
     - One table per kit and polarity.
     - Not built: classquare:supply_headroom_check.
   * - 14
     - A quarter-width V2 replica did not track Io over the corners.
     - serious
     - M1 and M2 of the replica are repeated unit devices.
     - Not built: the bias cell (step 3) and classquare:operating_point_check.
   * - 15
     - The doubled-W fault named an NMOS sink that the SKY130 replica does not have.
     - moderate
     - The fault names the bias device per kit.
     - Not built: classquare:fault_bias_device.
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
     - not built yet
     - The squarer's gate and objective must include ss at -40 C at 3.0 and 3.3 V, with a limit of 1.0 % less the memory's share, before step 3.
     - classquare:squarer_cold_corner.
   * - 3
     - IOUT has opposite polarity on the two kits and no row sees it.
     - not built yet
     - The port table, datasheet and model must give the positive direction of IX, IY and IOUT per kit, and the grid bench must fail when the fitted a has the wrong sign.
     - classquare:iout_polarity.
   * - 4
     - A column INL bench that turns rows on in order can pass while another word with the same count fails.
     - not built yet
     - In every corner and sample, each row is measured alone, each count is read with its strongest and with its weakest rows, and the largest error is printed as inl_lsb.
     - classquare:column_inl_words.

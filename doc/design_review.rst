Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it. Each finding below gives the failing case, its severity, the fix taken into the plan, and the test or run that covers it. A finding is marked covered only where that test exists in this tree and runs in CI. Otherwise the cover is named as open, and the part it guards stands in ``signoff/pending``.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover
   * - DR-1
     - The far capacitor was called C2, while SPEF's ``*C2_R1_C1`` lists the driver-side capacitor first. A writer following the keyword order puts 106 fF of net_long's 127 fF on the clkbuf_8 output, which is the planted swap fault, and the summed-capacitance check cannot see it.
     - serious
     - The pieces are named c_near, r_pi and c_far everywhere, written as ``*C2_R1_C1 c_near r_pi c_far``.
     - Open: the SPEF writer and its OpenSTA read-back test are not built (``flow:spef:writer``).
   * - DR-2
     - netgen compares the RC netlist (split nodes, parasitic C, X cards named sky130_fd_pr__*) with a CDL of M cards and m=4, so every clean cell fails LVS and the ebufn_4 length fault has no passing item to turn.
     - serious
     - The prepare step writes an RC view for simulation and a device view (resistors shorted, capacitors dropped) for netgen from one parse.
     - Partly covered: the two views are written for every cell and ``NetlistDeviceView`` tests the device view. netgen LVS in CI is open (``flow:lvs:netgen``).
   * - DR-3
     - The full tt library is 98 delay tables and 144 bisections, 80 to 110 core-minutes, too long for CI on 2 cores. A sample that shrinks with run time is not fixed.
     - serious
     - CI characterises the committed sample of ``signoff/cells-ci.toml``, and ``make cells=full`` builds the whole set.
     - Covered for the cells built so far: CI prints the time of each step, and ``reports/budget.md`` gives the measured cost. The sample holds clkbuf_8 and inv_1 until the other cells are built.
   * - DR-4
     - A setup search step that fails to capture leaves Q unchanged, so a clock-to-Q measure finds no crossing and every constraint deck fails.
     - serious
     - Q is set to the opposite state first, and each step decides by Q's level at a fixed time and prints a verdict line.
     - Open: flip-flops are not built (``flow:characterise:sky130_fd_sc_hd__dfxtp_1``).
   * - DR-5
     - ebufn_4 TE_B rising with A=1 leaves Z floating near 1.8 V, which never crosses 50%, so ebufn_4 drops out.
     - serious
     - Disable is timed to a 10% move of Z toward the other rail through a pull resistor and checked against signoff's arcs items.
     - Open: ebufn_4 is not built (``flow:characterise:sky130_fd_sc_hd__ebufn_4``).
   * - DR-6
     - Far-end delay as near-end arrival plus a wire-only Elmore misses the load pin capacitance (28 ps on net_long against a 17.5 ps bound) and is not what OpenSTA computes.
     - serious
     - Elmore includes load pin capacitance. The far-end figure follows OpenSTA's calculator and is checked against its report at one point per net.
     - Open: the reduce step is not built (``flow:reduce:moments_pi``). See also SR-1.
   * - DR-7
     - ``alterparam`` and ``reset`` inside a loop reread the deck and the model library, 4.3 s a point, about 10 hours for 98 tables.
     - serious
     - Per-point values change only through ``alter``. No ``reset`` or ``alterparam`` stands in a loop.
     - Covered: every generated deck passes ``check_loop_rules`` before it is written, and ``SpiceLoopRules`` rejects ``reset`` and ``alterparam`` inside loops.
   * - DR-8
     - signoff plants a fault in a copy of the project, and a CMake tree with absolute paths compiles the real, unpatched sources.
     - serious
     - Each fault's build configures a fresh relative build folder in the copy and builds only ``thread-pi``.
     - Open: no fault is built yet (``flow:fault:*``).
   * - DR-9
     - Refining to exactly 5% or 2 ps leaves nothing for the difference between the project's decks and signoff's, so inv_1 at 10 ps and 0.5 fF can fail signoff.
     - serious
     - Refinement at half the bound (2.5% or 1 ps), and the project-to-signoff difference at grid points read from report.json and held inside the other half.
     - Covered: ``LibertyRefinement`` tests a centre just over and just under the bound, and ``thread-pi signoff-figures`` prints and holds the grid-point difference in CI.
   * - DR-10
     - The AC capacitance cross-check compares an extracted netlist with ad, as, pd and ps against a plain one without them, so 3 to 4 fF of drain junction on clkbuf_8 X counts as wiring.
     - minor
     - The plain run takes the extracted diffusion geometry.
     - Open: the wiring check is not built (``flow:check:wiring_rc``).
   * - DR-11
     - ``write_sdf`` rounds to 1 ps by default, so an exact read-back comparison fails by up to 0.5 ps.
     - minor
     - ``write_sdf -digits 4``, compared within 0.1 ps.
     - Open: SDF is not built (``flow:sta:ci_path``).
   * - DR-12
     - A cache key that hashes only directly included files gives a stale hit when a nested model file changes.
     - minor
     - The key covers the resolved include tree and the ngspice version.
     - Covered: ``SpiceCache`` changes a file three levels down and sees the key change. The .spiceinit and OSDI part belongs to Phase 2 (``flow:phase2:sg13g2_stdcell``).
   * - DR-13
     - A 3 ns window is too short at 1.5 ns slew into the largest loads, and a 20 ps maximum step moved a fa_1 transition by 2.4 ps.
     - minor
     - The first point of each row runs 12 ns, later points the input ramp plus three times the previous point's delay and transition. The maximum step is the smaller of 5 ps and a twentieth of the slew.
     - Covered: the 1.5 ns row of clkbuf_8 and inv_1 into the largest kit load is characterised in CI, and signoff's arcs check simulates the tables again.

Second review of the plan
-------------------------

These cases were found by reading the plan. Each was run where a part exists to run it on.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover
   * - SR-1
     - A single pole at the Elmore delay behind the pi's near end gives net_long's far-end slew 11.5% high with a 500 Ohm driver (17.1% at 200 Ohm, 22.6% with none) against the 5% bound, so net_long would leave the SPEF. The case held in a 1000-section ngspice study (``reports/far_end_pole.md``). Two poles matched to the load's own transfer moments came within 2.7% on delay and 2.2% on slew in every case.
     - serious
     - Keep the pi for the near end and give each load two poles matched to its own moments, with OpenSTA timing the detailed SPEF. This changes the plan and gets its own review when the reduce step is built.
     - Open: ``flow:reduce:far_end_model`` carries the rule.
   * - SR-2
     - A setup step that reads Q's level at a fixed late time passes a D edge that pushes clock-to-Q out by 50%, so the search settles near metastability and writes an optimistic setup time.
     - serious
     - Q is read against its 50% threshold at 1.1 times the relaxed clock-to-Q of the same slew and edge, and one setup and one hold point are simulated again on both sides of the written limit with the push-out measured.
     - Open: flip-flops are not built. ``flow:characterise:setup_hold_pushout`` carries the rule.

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
     - Open for the SPEF: the writer and its OpenSTA read-back test are not built (``flow:spef:writer``). The reduce step names the pieces c_near, r_pi and c_far, and the fault ``pi_swap_net_long`` shows that a swap fails the unseen points on net_long in every ``signoff run``.
   * - DR-2
     - netgen compares the RC netlist (split nodes, parasitic C, X cards named sky130_fd_pr__*) with a CDL of M cards and m=4, so every clean cell fails LVS and the ebufn_4 length fault has no passing item to turn.
     - serious
     - The prepare step writes an RC view for simulation and a device view (resistors shorted, capacitors dropped) for netgen from one parse.
     - Covered: CI runs netgen on the device view of all 15 extracted cells against the PDK CDL with ``tcl/netgen_setup.tcl``, which equates the CDL model names and merges parallel devices, and all 15 match (``build/report/lvs.md``). ``LvsFlow`` tests a width just over and just under 1%, and the fault ``ebufn_4_pulldown_length`` turns ebufn_4 into netgen's length mismatch in every ``signoff run``. ``NetlistDeviceView`` tests the device view.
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
     - Disable is timed to a 10% move of Z toward the other rail through a pull resistor and checked against signoff's arcs items. The fifth review replaced this (NR-1, NR-2).
     - Covered as NR-2 has it: the disable delay is timed by the output device's current into a held Z, so no edge waits on a floating Z. ``ThreeStatePoint.DisabledCurrentMustFallToATenth`` fails a current that never falls to a tenth, and ``ThreeStateFlow.ArcsSensesAndPin`` runs on ebufn_4 as CI characterises it, with every arc written and none left out. ebufn_4 is then left out of the written libraries for the library median (its ``thread-pi:liberty`` row). With it written in a trial library of ``make cells=full`` of 46269aa, ``signoff --only logic,liberty,arcs,reference`` passed its logic and all 22 of its arcs items (``reports/three_state.md``).
   * - DR-6
     - Far-end delay as near-end arrival plus a wire-only Elmore misses the load pin capacitance (28 ps on net_long against a 17.5 ps bound) and is not what OpenSTA computes.
     - serious
     - Elmore includes load pin capacitance. The far-end figure follows OpenSTA's calculator and is checked against its report at one point per net.
     - Covered for the reduce step: each case's load stands on every load pin before the moments are taken, and the far end is held against the full net at that load in CI (``build/report/reduction.md``). Open: the comparison with OpenSTA's ``report_dcalc`` (``flow:sta:ci_path``) and the load pins of the written library (``flow:reduce:effective_capacitance``).
   * - DR-7
     - ``alterparam`` and ``reset`` inside a loop reread the deck and the model library, 4.3 s a point, about 10 hours for 98 tables.
     - serious
     - Per-point values change only through ``alter``. No ``reset`` or ``alterparam`` stands in a loop.
     - Covered: every generated deck passes ``check_loop_rules`` before it is written, and ``SpiceLoopRules`` rejects ``reset`` and ``alterparam`` inside loops.
   * - DR-8
     - signoff plants a fault in a copy of the project, and a CMake tree with absolute paths compiles the real, unpatched sources.
     - serious
     - Each fault's build configures a fresh relative build folder in the copy and builds only ``thread-pi``.
     - Covered for the three faults built: ``ebufn_4_pulldown_length``, ``fit_resistance_zero`` and ``pi_swap_net_long`` each build ``make TP=build/fault/thread-pi`` in signoff's copy and are caught on a value in every ``signoff run`` of CI. The fresh tree compiles through ccache, whose cache lies in the copied ``build/ccache`` with the project root as base directory, so the file a patch touches misses the cache and is compiled from the patched copy while the others are taken from it (one miss of 32 compiles in a copy with a changed ``src/app/liberty.cpp``). The SPEF unit fault is open (``flow:fault:spef_unit_1000``).
   * - DR-9
     - Refining to exactly 5% or 2 ps leaves nothing for the difference between the project's decks and signoff's, so inv_1 at 10 ps and 0.5 fF can fail signoff.
     - serious
     - Refinement at half the bound (2.5% or 1 ps), and the project-to-signoff difference at grid points read from report.json and held inside the other half.
     - Covered: ``LibertyRefinement`` tests a centre just over and just under the bound, and ``thread-pi signoff-figures`` prints and holds the grid-point difference in CI.
   * - DR-10
     - The AC capacitance cross-check compares an extracted netlist with ad, as, pd and ps against a plain one without them, so 3 to 4 fF of drain junction on clkbuf_8 X counts as wiring.
     - minor
     - The plain run takes the extracted diffusion geometry.
     - Covered: ``thread-pi check`` simulates each cell's first output again as Im(Y)/w at 1 MHz of the RC view against the PDK netlist with the extracted diffusion geometry copied in, for all 15 extracted cells in CI (``build/report/extraction.md``), and ``ExtractTerminals.PlainTakesGeometryByNet`` tests the copy across swapped drains and sources.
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
     - Covered: the 1.5 ns row of clkbuf_8 and inv_1 into the largest kit load is characterised in CI, and signoff's arcs check simulates the tables again. The sweep of the fit is written with ``wrdata`` (nine significant digits), and the extrinsic network's five elements are recovered within 1% from it in every CI run (``build/fit/extrinsic.json``, errors under 1e-4%).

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
     - Covered: the reduce step gives each load two poles where b2 > 0 with real roots, and CI holds the far-end delay and slew of every net to 5% or 2 ps at the unseen points of clkbuf_8 and inv_1 against the full extracted net (``build/report/reduction.md``).
   * - SR-2
     - A setup step that reads Q's level at a fixed late time passes a D edge that pushes clock-to-Q out by 50%, so the search settles near metastability and writes an optimistic setup time.
     - serious
     - Q is read against its 50% threshold at 1.1 times the relaxed clock-to-Q of the same slew and edge, and one setup and one hold point are simulated again on both sides of the written limit with the push-out measured.
     - Open: flip-flops are not built. ``flow:characterise:setup_hold_pushout`` carries the rule.


Third review of the plan
------------------------

One reviewer worked cases through the changed reduction, SPEF and characterisation with ngspice 45 and OpenSTA 3.1. A cover that is still open names the ``signoff/pending`` row that carries its rule.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover
   * - TR-1
     - OpenSTA's SPEF reader keeps the pi of an ``*R_NET`` under the rising edge only. A falling path through net_long arrived at 236.8 ps against 435.2 ps for the same net written as a ``*D_NET``, while rising arrivals agreed.
     - serious
     - The reduced SPEF is read only to prove that it parses. Timing applies the same pi and Elmore figures from a Tcl file of ``sta::set_pi_model`` and ``sta::set_elmore``, which set both edges.
     - Open: a test of ``report_dcalc`` on a rising and a falling edge, and the timed paths on both edges (``flow:spef:writer``).
   * - TR-2
     - Dropping every cell whose own median against the PDK exceeds 10% drops inv_1 (15.8%) and nand2_1 (20.6%), so the path and the mapping lose their only inverter and NAND2.
     - serious
     - The gate is the library median that signoff computes. Per-cell medians are reported beside plain-netlist medians, cells leave only while the library median misses, furthest first, and the mapping candidates are measured before the CI sample is fixed.
     - Open: the per-cell report of every candidate and the reference check on the CI sample (``flow:characterise:mapping_candidates``).
   * - TR-3
     - On net_branch with the branch 20 um from the driver the branch load has m1 = -0.846 ps and m2 = 0.840 ps^2, so b2 < 0, one root is positive, and the net would leave the SPEF with a wire delay under 1 ps.
     - serious
     - Two poles only where b2 > 0 and both roots are real and negative. Any other load takes one pole at its Elmore delay and is proven at unseen points.
     - Covered: ``ReducePoles`` tests the m1 = -0.846 ps case, a built branch network, a net_long-like ladder and a discriminant just either side of zero. ``ReduceFlow.PoleChoiceOnTheDrawnNets`` finds b2 < 0 and one pole at net_branch's branch and two poles at net_long's far end, and CI proves net_branch at its unseen points.
   * - TR-4
     - Setup and hold points bracketed 64 ps around their neighbour, widened once, miss their bracket where the PDK's dfxtp_1 tables step 54 to 302 ps between neighbours, so both flip-flops drop out.
     - serious
     - The bracket doubles until it holds, at most five times (to 2 ns), then bisects in 7 steps.
     - Open: the dfxtp_1 constraint tables in CI with the doubling count per point (``flow:characterise:setup_hold_pushout``).
   * - TR-5
     - The wiring shift taken as RC view minus plain netlist counts junctions as wiring. inv_1 cell_rise at 10 ps and 0.5 fF is 17.2 ps plain, 21.3 ps plain with the extracted diffusion geometry and 29.5 ps on the RC view, so 4.1 of the 12.3 ps is not wiring.
     - serious
     - The wiring shift is RC view minus device view. Device view minus plain netlist is reported apart.
     - Covered: the wiring-shift step takes RC view minus device view and reports device view minus plain netlist apart (``reports/wiring_shift.md``, from the .ci/run of 052aa78). ``SecondSimulation.Inv1WiringShiftThreeViews`` runs a hand-written deck of the three netlists at 10 ps and 0.5 fF and holds each characterised figure to it within 0.5 ps. In that run the three views give 26.89, 21.29 and 17.22 ps, so 4.07 of the 9.67 ps between RC view and plain netlist are the junctions. The RC figure is below the review's 29.5 ps. The review's views predate the extraction repair of this tree, which removed doubled coupling capacitance from every RC view; the difference was not traced further.
   * - TR-6
     - OpenSTA takes a reduced net's pi as its whole load and adds no pin capacitance, so a pi of the wire alone drops about half the load on net_short.
     - minor
     - The written pi includes the load pins. The pi of the wire alone carries the 0.5 fF proof.
     - Covered for the pi of the wire alone: the reduce step holds c_near + c_far to the check step's extracted total within 0.5 fF in CI. Open: the pi with load pins (``flow:reduce:effective_capacitance``) and its OpenSTA read-back (``flow:spef:writer``).
   * - TR-7
     - OpenSTA's two-pole reduction matches three moments with poles and residues, so its far-end figures differ from the project's two poles by about 2 ps on net_long.
     - minor
     - OpenSTA's reduction is not called the project's model. The ``report_dcalc`` comparison allows 10%, which still catches a factor of 2 or a swapped edge.
     - Open: the ``report_dcalc`` comparison at one load of each net (``flow:sta:ci_path``).
   * - TR-8
     - The budget left out the device-view and plain-netlist runs, 10 to 13 core-minutes on the CI sample, and assumed a 2.8 s model load where a 2.0 GHz host takes 9.7 s.
     - minor
     - The budget for the sample is 40 to 45 core-minutes, timed again on the CI machine.
     - Covered for the wiring shift: ``reports/budget.md`` gives its 46 decks and 408 core-seconds on the CI sample from the .ci/run of 052aa78, with a 2-core estimate. The model load there is 9 to 10 s for a one-point deck of clkbuf_8 or inv_1 while the other steps run beside it. The budget of the whole sample stays open until its other cells are characterised.


Fourth review of the plan
-------------------------

One reviewer worked the sectioned nets, the pin labels, the moment check, the effective capacitance and the path stages through the changed plan with Magic 8.3.629 on a copy of inv_1 and a drawn met1 wire, and with a hand model of a ramp-plus-resistor driver into a 30-section net_long.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover
   * - FR-1
     - Renaming inv_1's second Y label left the netlist unchanged, because the .ext's ``equiv`` line made ext2spice merge the renamed node with the port again. A 200 um met1 wire labelled every 50 um kept four 44.6 Ohm sections in the .res.ext and was written as one 44.6434 Ohm resistor, a quarter of 178.6 Ohm.
     - serious
     - The extract step removes the ``equiv`` lines of renamed and joint labels before ext2spice. Sections and total R are counted on the written netlist and held to the hand figure within 5%.
     - Covered for the test nets: ``layout/nets.tcl`` drops the joint ``equiv`` lines and fails unless it finds one for every joint, ``check-net`` counts the sections on the written netlist (4, 14 and 30, each at its least) and holds R and C to the hand figures, ``ExtractFlow`` tests a net of exactly its sections and one of a section fewer, and CI extracts the three nets. Covered for the pin labels of cells: the extract step renames every label of a pin after its first to ``PIN.labelN`` and drops their ``equiv`` lines, ``ExtractFlow.PinLabelsKeepTheirResistor`` extracts a 20 um wire with a label of one pin at each end and finds its 17.73 Ohm resistor, and inv_1 keeps its 18.92 Ohm between the two Y labels (``build/report/extraction.md``). A negative node capacitance that extresist gives some renamed labels is passed across the node's smallest resistor; that rule was not reviewed.
   * - FR-2
     - A fixed-point Ceff iteration on a 30-section net_long with Rd 1.05 to 1.7 kOhm and a 37 to 95 ps ramp needed 16 to 28 steps to settle under 0.1%, more than 20 in 6 of 9 cases.
     - serious
     - The matching point is the near end's 50% point, and Ceff is solved by a bracketed secant on [c_near, c_near + c_far] in at most 20 steps.
     - Covered: ``CeffSolve.SecantSettlesOnAThirtySectionLine`` settles a 30-section line of net_long's R and C behind 1.2 kOhm and a 37 ps ramp within 20 steps, ``CeffSolve.StepLimitJustReachedAndJustNot`` fails one step short with the last two iterates, and ``CeffFlow.SecantSettlesAtEveryPoint`` finds every one of the 96 points settled inside its bracket in at most 20 steps (6 at most on net_long in ``make ceff`` of f6a37b4).
   * - FR-3
     - The cell's Liberty delay at one Ceff missed the near end of net_long by about 22 ps of 73 ps in a hand model, and OpenSTA computes its own Ceff, so the project's never enters a timed path.
     - serious
     - Ceff only fits the driver. The near end is the fitted driver into the pi, held to 5% or 2 ps at unseen points, and the single-Ceff lookup is reported beside it.
     - Covered: the ceff step holds the fitted driver into the pi to 5% or 2 ps at the 96 unseen points and reports the table read at Ceff beside it (``build/report/reduction.md``). In ``make ceff`` of f6a37b4 the single-Ceff figure missed net_long's near end by up to -14.9% on delay and -54.3% on slew. The fitted driver itself misses on net_long with both drivers (RD-1), and those two stand in ``signoff/pending``.
   * - FR-4
     - A CI path that follows the written library shrinks as cells leave it, so the timed-path gate gets shorter instead of failing.
     - serious
     - One committed path per build stage, shortened only where a cell is not built yet. A path cell left out by a check fails the gate.
     - Open: the timed paths are not built (``flow:sta:ci_path``).
   * - FR-5
     - The reduce step ran before characterisation but read the written Liberty, so a clean build reduced nothing and an incremental one read the previous library.
     - serious
     - The reduce step needs no Liberty and stays before characterisation. The pi with load pins, the driver fit and Ceff move to a later step after the liberty step.
     - Covered: the reduce step reads only the PDK's header and index values, ``ReduceFlow.NeedsNoWrittenLiberty`` finds no characterise or liberty command among its prerequisites, and CI reduces the three nets from a clean tree. The ceff step reads the written library, ``CeffFlow.ComesAfterTheLibertyStep`` finds the liberty command before it, and ``CeffStep.DriverAbsentFromTheWrittenLibrary`` and ``CeffStep.LoadCellAbsentFromTheWrittenLibrary`` leave only the missing cell's figures open.


Fifth review of the plan
------------------------

One reviewer worked the flip-flops, ebufn_4's three-state arcs, the ``wrdata`` rule and the accuracy guard through the changed plan with ngspice 45 on the project's RC views, OpenSTA 3.1 and ``signoff``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover
   * - NR-1
     - ebufn_4's enable arc (TE_B falling at 10 ps, A high, Z rising from 0) with a fixed pull resistor on Z during the edge: at 100 kOhm the slew is 87.3 ps against 80.5 ps with the pull released (+8.4%), at 10 kOhm Z stops at 1.29 V, at 3.64 kOhm at 0.65 V. ``signoff`` releases its own pull 0.6 ns before the edge, and a missed delay cannot stand on the list.
     - serious
     - Z is pulled by a switched element set per point and released before the edge.
     - Covered: the enable deck (``decks/three_state_enable.sp``) pulls Z through a switch that lets go 10 ps before the edge, and each point must start within 1% of the far rail with under 1 nA in the switch during the edge (``ThreeStatePoint.EnabledOutputMustStartAtTheFarRail``, ``ThreeStatePoint.PullElementLeftOnFails``). ``ThreeStateFlow.EnableAgreesWithARunWithoutPull`` holds the written enable delay and transition at 10 ps and the first load (0.5 fF on Z) within 1% of ``tests/cases/three_state/enable_no_pull.sp``, which starts Z at 0 V by an initial condition (46.80 against 46.80 ps, 33.57 against 33.57 ps, ``make cells=full`` of 8c12d9e). signoff's arcs items for TE_B to Z place the whole load index on Z and stand as one ``tool:`` row of ``signoff/pending`` (NR-6), and ``ThreeStateSta.OffGridPointsAgreeWithNgspice`` holds the enable arc through OpenSTA against ngspice on both edges instead.
   * - NR-2
     - Disable timed to a 10% move of Z through 100 kOhm gives 265 ps at 5.7 fF and 1.91 ns at 225 fF (25.7 ns at 1 MOhm), against the kit's 41 to 42 ps, flat in load. ``signoff`` does not simulate three_state_disable, yet OpenSTA uses the table in arrivals.
     - serious
     - Disable is the time until the output device's current falls to 10% of its value before the edge, with Z held by an ideal source 10% of the swing from its rail. The table is held to direct ngspice runs at unseen slews within 5% or 2 ps, and the TE_B arcs are compared arc by arc in the paths.
     - Covered: ``build/three_state/CELL.disable.json`` holds the written disable tables to direct runs of the same definition at eight slews drawn once with seed 2291 (``tests/cases/three_state/disable_slews.txt``), both edges, within 5% or 2 ps. A miss leaves ebufn_4 out of the library with its worst point and fails CI through ``ThreeStateFlow.DisableCheckHoldsAtEveryUnseenSlew`` (worst -3.73 ps against 9.60 ps in ``make cells=full`` of 46269aa). ``ThreeStateFlow.DisablePointAgreesWithAHandDeck`` holds one point within 1% or 0.5 ps of ``tests/cases/three_state/disable_point.sp`` (49.13 against 49.15 ps). ``DisablePoints.BoundIsFivePercentOrTwoPicoseconds`` tests the bound on both sides. The TE_B arcs in the paths go with ``flow:sta:ci_path``.
   * - NR-3
     - ebufn_4 Z with TE_B high: charge over swing 8.3 fF with A low and 9.1 fF with A high, small-signal capacitance at 1 MHz from 4.2 to 14.9 fF across 0 to 1.8 V. A check at one bias misses 2% by 17% to 20%, so ebufn_4 would be left out.
     - serious
     - The small-signal capacitance is integrated over a DC sweep of Z (at least 19 points, same A) and compared with the charge within 2%. The charge is taken after one full cycle, the larger over both levels of A.
     - Covered: ``build/char/CELL.zcap.json`` integrates 37 bias points a level of A at 53.05 MHz, the frequency whose period over 2 pi is the 3 ns settling flat of the charge runs, because the sweep's figure falls from 9.55 fF at 1 MHz to 8.69 fF at 1 GHz with A high (a probe before the step was built). The written 9.065 fF (A high, falling edge) lies -1.89% from its sweep in ``make cells=full`` of 46269aa, a small margin. ``ZCapacitance`` unit tests and ``ZCapacitanceFlow`` cover the pick, the 19-point floor and the bound, and the liberty step leaves a cell out on a miss (``OutputCapacitance.MissedCheckLeavesTheCellOutWithItsError``).
   * - NR-4
     - ``write_sdf -digits 4`` writes ``IOPATH TE_B Z (0.1269) (0.1191)`` with the enable values only. After ``read_sdf`` both TE_B arcs are unannotated with no warning, so a 0.1 ps read-back passes without covering them.
     - serious
     - Any unannotated cell arc fails the read-back except TE_B to Z, which is compared between the two OpenSTA runs by ``report_dcalc``. A row of ``signoff/pending`` says that the SDF lacks the disable values.
     - Open: the SDF read-back is not built, and the row of ``flow:sta:ci_path`` carries the rule and the missing disable values.
   * - NR-5
     - Unbuilt register and three-state path parts were to stand as rows of their own. Under ``flow:paths:`` the guard turns CI red, and under ``flow:sta:`` a built path gate could stand on the list unnoticed. CI's guard matched only ``flow:unseen:reduce``, so a later step's gate under another ``flow:unseen:`` key could stand on the list while CI passed.
     - serious
     - Unbuilt parts stand under their step's key and say so. ``flow:unseen:`` and ``flow:paths:`` name built gates and never stand on the list. The path parts need no rows, because the cells' ``flow:characterise`` rows hold them.
     - Covered: ``.ci/accuracy-guard`` fails on every ``flow:unseen:`` and ``flow:paths:`` row and on signoff's ``:reference`` and ``:arcs`` items, and ``AccuracyGuard.GateRowOfEachKindFails`` runs it on copies of the list with ``flow:unseen:nokit``, ``flow:paths:nokit``, ``thread-pi:reference:nokit`` and ``thread-pi:arcs:nokit``, each of which fails, while ``AccuracyGuard.TodaysListPasses`` passes on today's list.
   * - NR-6
     - OpenSTA reads Z's tables at the net's total capacitance, Z's own 9.071 fF included. Indexed by the external capacitor, A to Z rise at 30 ps and 7.3 fF read +31%.
     - serious
     - Z's index is the total.
     - ``ThreeStateSta``
   * - NR-m1
     - After five doublings, 7 bisection steps leave a 16 ps bracket, not one under 1 ps.
     - minor
     - The search bisects until the bracket is under 1 ps (7 to 11 steps).
     - Open: the constraint search is not built (``flow:characterise:setup_hold_pushout``).
   * - NR-m2
     - A 0.5 ps largest step at a 10 ps slew makes a 6 ns dfxtp_1 transient take 3.3 s against 0.4 s, so dfxtp_1's searches cost about 17 core-minutes, not 6.
     - minor
     - The budget is raised. A step limit that is fine only around the edges is a budget study.
     - Open: ``reports/budget.md`` from a clean CI run once the flip-flops are characterised (``flow:characterise:sky130_fd_sc_hd__dfxtp_1``).
   * - NR-m3
     - The first swing after the operating point reads 9.75 fF on disabled Z, against 9.1 fF afterwards.
     - minor
     - Z's capacitance is measured after one full cycle (NR-3).
     - Covered: ``decks/z_capacitance.sp`` discards one full cycle before the measured edges, and ``ZCapacitanceFlow.Ebufn4BothLevelsAndTheLargest`` reads the step's result on the RC view. The step does not measure the first swing itself.


Review of the reduce step
-------------------------

One reviewer ran the reduce step on clean clones of 9f86ade with a new draw of 48 unseen points, timed ``.ci/run`` under ``env -i`` on 2 and 8 cores, and drew 12 one-line mutants of ``src/reduce`` and the reduce step's commands.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover
   * - RS-1
     - net_long driven by inv_1 with a falling input at 25.6 ps and 26.14 fF could not be reduced. ngspice wrote the transient's stop time twice in both edges' decks, the second value differing in the last printed digit, and the ``wrdata`` reader rejected the repeated time.
     - serious
     - The reader keeps the later of two samples at the file's last time and fails, naming the file and line, on a time that goes back and on a repeated time anywhere else.
     - ``SpiceWrdata.RepeatedStopTimeKeepsTheLaterSample`` and ``SpiceWrdata.TimeThatRepeatsOrGoesBackFails`` on small files in ``tests/cases/spice``, and ``ReduceFlow.RepeatedStopTimeIsProven``, which runs that point through the reduce step and finds its stop time written twice in both decks.
   * - RS-2
     - The three faults' builds missed the compiler cache on every file (95 calls, 0 hits), because ccache hashes LANG and the LC variables and a fault build ran under another locale than the main build. ``signoff run`` spent 951 s on 2 cores.
     - serious
     - ``CCACHE_SLOPPINESS=locale`` stands beside the other ccache settings in the Makefile.
     - ``CompilerCache.FaultBuildAtAnotherPathHits`` builds the tool in a copy of the tree at another path under another LANG, with the swap fault's patch applied, and finds one miss and a hit for every other file. The faults' time on 2 and 8 cores is in ``reports/budget.md``.
   * - RS-3
     - Two mutants survived every test: a deleted throw for an admittance that is zero at every sample (the fit returned zeros and a NaN residual), and ``<=`` for ``<`` in the crossing search (a waveform that starts at the level gave 0 or NaN). Five more were caught only by flow tests that run ngspice: a deleted ``alter rpi`` line, swapped arguments of a crossing measurement, a swapped template field, an inverted test where misses are collected, and a deleted loop that fills a driver's grid.
     - minor
     - Unit tests of each, without ngspice. The grid, the moment and pole checks and the proof's worst figures move out of ``reduce_net`` into functions of their own.
     - ``ReduceSeriesFit.ZeroAdmittanceFails`` and ``ReduceResponse.StartAtTheLevelIsNoCrossing`` hold the two survivors. ``ReduceDeck.ProofDeckOfARisingOutput``, ``ReduceDeck.ProofDeckOfAFallingOutput``, ``ReduceDeck.AdmittanceDeckSweepsFromStartToStop`` and ``ReduceDeck.PoleDeckStagesEachLoad`` render the three decks from the real templates and compare them with the expected text. ``ReduceChecks.MomentRowsJustWithinAndJustPast``, ``ReduceChecks.PoleRowsJustWithinAndJustPast`` and ``ReduceChecks.ProofWorstJustWithinAndJustPast`` hold the misses, and ``ReduceChecks.DriverGridHoldsBothTablesRefinedAndScaled`` and ``ReduceChecks.CaseJustWithinAGridValueFails`` the driver's grid. Each failed on its mutant, applied to a copy of the source, and passes on the code.


Review of the driver fit of the ceff step
-----------------------------------------

A Liberty holds only the 50% delay and the 20% to 80% transition at each input slew and load. Its 20% and 80% crossings therefore lie on a straight line through the 50% crossing, and a ramp through a resistor fits a straight line only with no resistor at all, so the plan's three parameters cannot all be fitted to the three crossings. The step takes Rd from the slope of the span over load divided by ln 4, and fits t0 and dt to the 50% crossing and the span exactly. A study ran three readings against the reduce step's ngspice runs at the 96 unseen points before the step was built: Rd from the delay's slope over ln 2 with t0 and dt fitted to the 20% and 50% crossings (as OpenSTA's DMP calculator does) gave near-end slews 40% to 97% high on net_long and no fit for inv_1's falling edge there, and a least-squares fit over the three crossings gave slews up to 95% high. One reviewer who had no part in the change reran that study, tried five more readings, and ran 256 ngspice runs of the cells' RC views into lumped loads at net_long's points.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover
   * - RD-1
     - net_long misses the 5% or 2 ps gate with both drivers: 22 of its 32 near-end points and 23 of 32 far-end points, worst near-end slew +14.49% (clkbuf_8, falling, 0.0586 ns). The pi driven by the cell's RC view is within 0.4% of the full net, so the error is the driver model's. No other reading helped: a fit to the cell's own ngspice crossings gave +4.4% to +23.9% on the same slew, Rd at c_near + c_far +17.7%, one Ceff per crossing +27.4%.
     - serious
     - The gate stands. net_long's two drivers are left out of the step's results and listed with their measured errors. A driver's miss leaves the net's pi with load pins as it is, so the SPEF step is not held back by it.
     - ``CeffFlow.EveryWrittenDriverHoldsTheBound`` on every written driver and every listed one; ``flow:ceff:net_long:sky130_fd_sc_hd__clkbuf_8`` and ``flow:ceff:net_long:sky130_fd_sc_hd__inv_1`` in ``signoff/pending``.
   * - RD-2
     - Rd read from the span's slope is an asymptote. On a driver that is exactly a ramp behind Rd it reads Rd 23% low at RdC/dt 0.55 and 90% low at 0.09. The reading that is consistent with the model does worse against ngspice, so the step's accuracy is measured, not derived, and only for clkbuf_8 and inv_1.
     - minor
     - The README calls Rd a reading of the table and claims accuracy only for the drivers run at unseen points.
     - Open: no unit test pins the reading on a table made from an exact ramp behind Rd, and the CI path's other drivers are not run at unseen points until they are written.
   * - RD-3
     - The residual at 20% and 80% is the same number twice, the model's skew against a straight line. Against the cells' own ngspice crossings the fitted 20% crossing lies 47 to 140 ps late for inv_1 and 1.4 to 5.1 ps early for clkbuf_8, and a 1% check of the crossings can fail on the table's interpolation alone (delay down to -1.31%).
     - minor
     - The report says once that the two residuals are equal. The 1% check of the three crossings against the cell into a lumped Ceff stays as the issue sets it, and its misses are listed.
     - ``flow:ceff:net_long:second`` (-1.19% at 20%) and ``flow:ceff:net_short:second`` (-1.27% at 20%, -1.01% at 80%) in ``signoff/pending``.
   * - RD-4
     - The interval slope of a table jumps at a grid value (by -21.4% for inv_1 falling at 25.42 fF), so Rd and the charge balance jump with Ceff there.
     - minor
     - The slope is a centred difference over 0.1% of the load either side, so Rd blends from one interval's slope to the next across the grid value, and every point writes both charges at its Ceff.
     - ``CeffTables.SlopeAcrossAGridValueOfTwoSlopes`` (each interval's slope outside the window, their mean on the grid value, three quarters of the way inside it).
   * - RD-5
     - A table's span can have an intercept at or below zero, or a slope at or below zero, over some load interval (395 of 111,636 intervals of 13 kit cells, none of the written ones), where no ramp fits or Rd is not positive.
     - minor
     - The fit fails by name when the span is not longer than Rd C ln 4 or its slope is not positive, and solves dt by bisection.
     - ``CeffDriver.SpanJustOverAndJustUnderTheResistorAlone`` and ``CeffDriver.GarbledCrossingsFailNamingThePoint``.
   * - RD-6
     - The kit's thresholds are symmetric and its derate 1, so a falling edge read with the rising shares or a forgotten derate would pass unseen: with 10% and 70% thresholds a falling edge misread as rising gives Rd 1.77 times off.
     - minor
     - A falling edge's shares are one minus the upper, output and lower thresholds, and the span is the transition times the derate.
     - ``CeffDriver.EdgeLevelsOfBothEdges``, ``CeffDriver.TableCrossingsByHand`` (10%, 40% and 90% at derate 2) and ``CeffTables.FitOffTheGridInBothAxes`` (derate 1 and 0.5).
   * - RD-7
     - Beyond the table's slew index or loads the fit extrapolates and still succeeds (inv_1 falling at 181 fF reads 2437 Ohm at 1.5 ns and 1416 Ohm at 3 ns), and net_long's near-end slews reach 1.88 ns, past the 1.5 ns index.
     - minor
     - Every point writes the axes on which its slew or Ceff lies outside the table.
     - Open: no unseen point lies outside the grid today, and no test fits one.


Review of side states, cell medians and the cell sets
------------------------------------------------------

The characterise step gained side states and non-unate arcs, the cell medians gained their leave-out rule and the mapping choice, and signoff's configuration took one name a cell set. One reviewer who had no part in the change worked the twelve characterised cells through it with the results of ``make cells=full`` of 05ce6c7, hand comparisons against the PDK's tables and a run of the same cells with every resistor at 1 mOhm (C only).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover
   * - CM-1
     - No library of the twelve cells that holds a logic gate meets the 10% library median. Over all 4095 subsets the lowest median of a library holding each gate is 11.06% (mux2i_2), 11.25% (nand2_2), 11.30% (nand2_1), 12.37% (fa_1) and 12.46% (a2bb2oi_1). The Yosys mapping onto the written library and the CI path through a2bb2oi_1 and the NAND2 therefore cannot pass, whatever the order of leaving.
     - serious
     - None in this change. The plan must decide how the mapping and the paths are built before ``flow:map:yosys`` and ``flow:sta:ci_path`` are, for example from a second, unsigned library of every characterised cell beside the signed one.
     - Closed by the capacitance view (LV rows below). On it all thirteen cells of the full set hold 6.518% in ``signoff run -D cells=full`` on ``make cells=full`` of a6beedc, which ended SIGNOFF PASS (``reports/signoff_full.md``), and the CI sample's six cells 6.02% in the ``signoff run`` of the 2-core ``.ci/run`` of 46ba735, which ended SIGNOFF PASS. Every cell is written, Yosys maps the adder onto inv_1 and nand2_2, and ``flow:map:yosys`` left ``signoff/pending``. ``flow:sta:ci_path`` stands as not built. ``reports/cell_medians.md`` gives every cell's medians on four views.
   * - CM-2
     - The mapping choice took inv_1, which gives the CI sample 9.25% against 9.55% with inv_2, but the full set leaves inv_1 seventh and keeps inv_2, so the full library would lack the mapping inverter.
     - serious
     - The chosen candidate must stay both in the CI sample's library and in the full set's. inv_2 is chosen. inv_1 stays characterised in CI as the reduce step's weak driver and leaves the CI library, and the ceff step's inv_1 figures stand in ``signoff/pending``.
     - Covered: ``CellMedians.ChoiceMustStayInTheFullLibraryTooInBothOrders`` and ``reports/cell_medians.md``.
   * - CM-3
     - The cell medians took, for a kit arc split by sense, the slower-delay group's transition, and dropped entries where the kit's figure is at or below zero. mux2i_2 came to 13.1% and fa_1 to 18.8% against signoff's 12.7% and 18.6%, which swapped the order in which nand2_2 and mux2i_2 leave the full set.
     - minor
     - The kit's figure is the greater of the groups' table by table, as the written tables take the worst side state, and a negative figure counts by its magnitude. Every cell's RC median now equals signoff's.
     - Covered: ``CellMedians.SplitArcTakesTheGreaterGroupTableByTableInBothOrders``, ``CellMedians.NegativeKitFigureCountsAndZeroHasNoShare``, and the signoff column of ``reports/cell_medians.md``.
   * - CM-4
     - The listings named a row by a key other than its own: ``left_out.txt`` printed ``thread-pi-full:liberty:...a2bb2oi_1`` for a ``thread-pi:`` row, and the ceff results print ``flow:ceff:`` where a row is ``flow-full:ceff:``. Copying such a listing into the list makes the liberty step fail on a cell listed twice.
     - minor
     - The liberty step prints the matched row's own key. The ceff results still print ``flow:ceff:`` keys.
     - Covered for the liberty step: ``LibertyPending.VariantRowsCountOnlyForTheirVariant`` checks the keys. Open for the ceff step, which holds no ``flow-SET:`` row today.
   * - CM-5
     - The report said that the wiring moves the small logic cells past the bound. On signed delay medians it moves clkbuf_8 as much (+17.5 points against +15.6 for a2bb2oi_1), and a C-only run splits the shift: a2bb2oi_1 B1 rise +1.0% on the device view, +3.2% C only, +15.8% RC; nand2_2 A fall -3.5%, +1.1%, +13.6%; clkbuf_8 rise -17.3%, -5.6%, +2.5%. The resistance adds 5 to 13 points in every cell tried, and a2bb2oi_1's VPWR has 609.9 Ohm through one p-diffusion contact.
     - minor
     - The README says that resistance moves every cell and that the kept clock buffers start from a fast device view.
     - Covered: the capacitance view is the library view, and the wiring shift splits every cell's shift into junction, capacitance and resistance parts (``reports/wiring_shift.md``).

Checked and found sound in this round: the side-state enumeration and senses, the worst-delay and worst-transition tables (signoff's arcs check passed 213 of 213 items on all twelve cells), input capacitance within the PDK's by a factor under 1.35, the scoping of ``thread-pi-SET:`` and ``flow-SET:`` rows, the accuracy guard's pattern, and by the project's rule the order of leaving and the figures of the CI sample as it stood then (clkbuf_8, a2bb2oi_1, inv_1, nand2_2: 14.1%, 11.9% and 9.2%).


Review of the capacitance view as the library view
--------------------------------------------------

The kit's tables do not follow the RC view: a2bb2oi_1 came to 17.8% against the kit on it, nand2_2 to 13.6% and ebufn_4 to 23.9%, so the library median left every logic gate out (CM-1). The written library moved to a capacitance view, in which every resistor is shorted and every capacitor kept, and the cells' resistance became the resistance part of the wiring shift. One reviewer who had no part in the change worked cases through it with ngspice 45 on the project's views and ``signoff``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover
   * - LV-1
     - ``signoff/cells-ci.toml`` named the RC view, and nothing named a view for the disable check, its second deck or the flip-flops' reruns. With the library on the capacitance view, ebufn_4's disable fall at 10 ps read 21.09 ps written against 29.24 ps on the RC view (-28%), and clkbuf_8's rise at 53 ps and 13.7 fF 116.9 ps against 129.8 ps (-9.9%), each past 5% or 2 ps.
     - serious
     - Each view is its own file. ``build/netlist/CELL.sp`` is the capacitance view, the RC view is ``CELL.rc.sp`` and the device view ``CELL.lvs.sp``. The characterisation, ``signoff``, the disable check and its second deck, the Z capacitance, and the drivers and second figures of the reduce and ceff steps all take ``CELL.sp``.
     - ``LibraryViewFlow.CharacterisationDecksSimulateTheLibraryView`` and ``LibraryViewFlow.ChecksOfWrittenFiguresSimulateTheLibraryView`` read the netlist's SHA-256 in the decks of each of those steps, and ``AfterSignoff.SignoffSimulatesTheLibraryView``, which ``.ci/run`` runs after ``signoff run``, hashes the netlist that signoff's decks include. ``LibraryViewFlow.GridRunsSimulateTheirOwnViews`` holds the RC view's grid runs to ``CELL.rc.sp``. The flip-flops' push-out proof is open with the flip-flops (``flow:characterise:setup_hold_pushout``).
   * - LV-2
     - The ceff step listed net_long with clkbuf_8 (near-end slew +13.93%) under ``flow:ceff:``, and the guard, which reads only ``flow:unseen:``, ``flow:paths:``, ``:reference`` and ``:arcs``, passed that list.
     - checked, no fault
     - A model that misses is left out and listed by name with its error under its own step's key, as a cell is under ``:liberty:``. A step fails on a miss that the list does not name and on a listed item that holds.
     - ``CeffListing`` tests the step's judging of its listing, and the ceff step judges the list in every CI run.
   * - LV-3
     - The 2-core ``.ci/run`` of 1bc5177 took 70 min 56 s. With the RC view's grid runs and dfxtp_1's searches the estimate came to about 63 minutes.
     - serious
     - The RC view's constraint searches run only in ``make cells=full``. In CI the device view, the plain netlist and the per-net runs of the wiring shift run for inv_1 and clkbuf_8 only, and CI must stay within 50 minutes on 2 cores.
     - ``reports/budget.md``: the 2-core ``.ci/run`` of 46ba735 took 43 min 37 s with both output edges of a combinational arc in one deck (next section), and the run of 794c046 with one deck a table reached its last steps at 50 min 19 s. Open: dfxtp_1's searches, about 8.5 minutes on 2 cores by the plan's estimate, would bring CI to about 52 minutes, so the room that the flip-flops need is not there yet (``flow:characterise:sky130_fd_sc_hd__dfxtp_1``).
   * - LV-4
     - ebufn_4's disable on the capacitance view was timed by the current of the source that holds Z. Wiring capacitance joins Z to nodes that swing on this edge, so that current peaked at 249% and dipped to -14% at 65 ps while the output devices' current stayed near zero, and the last crossing of a tenth came 5.2 ps (20%) early.
     - serious
     - The disable edge is timed by the summed channel current of the devices with a terminal on Z, each signed by the voltage across it.
     - ``ThreeStateFlow.CouplingToTheOutputMovesOnlyTheHoldingSource`` adds 1 fF from TE_B to Z on the capacitance view at 0.1225 ns and sees the devices' timing move by under 1 ps, while a hand-written deck timed by the holding source moves by more. ``ThreeStateDevices`` and ``DisableDeck`` test the devices found, their vectors and the signed sum.
   * - LV-5
     - Nothing tied the library view to the extraction. A prepare fault that dropped the wiring capacitors would pass every gate: over the six CI cells the device view pools at 6.35% against the kit and the capacitance view at 6.34%, while clkbuf_8 would lose about 10% of its delay.
     - serious
     - The check step reads the library view: each net's capacitance equal to the RC view's within 0.01 fF, no resistor, devices equal to the device view's, and any capacitor whose nodes merge dropped and listed.
     - ``ExtractLibraryView`` (a lost capacitor, a kept resistor, a device of another width, 0.011 fF and 0.009 fF off) and the check step on every extracted cell in CI, whose figures ``build/report/extraction.md`` prints.
   * - LV-m1
     - "Only the capacitance view comes close on every cell" did not hold: ebufn_4 is 13.6% on it, and pooled without the disable arcs the device view is 6.04% against 6.19%.
     - minor
     - The choice rests on clkbuf_8's wiring capacitance, which the kit's table shows, and the pooled figures are given.
     - ``build/report/cell_medians.md`` gives every cell's medians on the four views, signed and per edge.
   * - LV-m2
     - The ceff step's second figure holds the fitted driver's 20% crossing to 1%, but a Liberty gives no 20% time, so it misses by design.
     - minor
     - Left as it is and listed. The 50% crossing and the span, which the fit matches, are reported beside it.
     - ``flow:ceff:NET:second`` rows in ``signoff/pending`` with their figures.
   * - LV-m3
     - The Z capacitance clears its 2% bound by 0.11% on the RC view and 0.18% on the capacitance view.
     - minor
     - None. The margin is reported.
     - ``build/report/three_state.md``.
   * - LV-m4
     - The Verification table had no row for the wiring shift, whose second simulation needs four views.
     - minor
     - Decks of inv_1 written apart from the templates on four views.
     - ``SecondSimulation.Inv1WiringShiftThreeViews`` runs inv_1 cell_rise at 10 ps and 0.5 fF on the plain netlist and the device, capacitance and RC views within 0.5 ps of each characterisation and the three parts within 1 ps.
   * - LV-m5
     - The plan said Phase 2 scales the resistance part; its sweep scales the nets' segments.
     - minor
     - Sentence corrected in the plan.
     - Open with Phase 2 (``flow:phase2:resistance_growth``).


Review of the two-edge characterisation deck
--------------------------------------------

On this machine loading the sky130A models takes 7 to 11 s of every deck, and the 2-core ``.ci/run`` of 794c046, with one deck a table, reached its sign-off figures step at 50 min 19 s. The plan's Simulation section gives each table its own deck. The change puts both output edges of one combinational arc and side state into one deck, each edge's block opened by an ``echo`` marker at which the output is cut before the strict parser reads it, and keeps one deck an edge for the enable and disable arcs, whose templates take per-edge fields. One reviewer who had no part in the change worked cases through it with ngspice 45 and the project's tool.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover
   * - TE-1
     - An ngspice failure printed before a deck's first marker was blamed on the first edge: ``Error: no such model`` on line 1 gave "A to Y combinational, output rise, side B=1: ngspice output line 1 shows a failure".
     - minor
     - The lines before the first marker are checked for failures apart, and such a failure names the deck and says that it came before the first edge.
     - ``DeckGroup.FailureBeforeTheFirstMarkerFailsTheDeck`` with the new message.
   * - TE-2
     - The README said that the wiring shift's probe has a deck of one edge because the other edge's points are stored. A probe keeps one output edge, whatever is stored.
     - minor
     - Sentence corrected.
     - ``DeckGroup.ProbeRunsOneEdgeDeck``.
   * - TE-3
     - The plan's Simulation section still says that a deck holds one table of one arc, side state and edge, and the budget's deck section says the same.
     - minor
     - This project's README and ``reports/budget.md`` state the rule as built: both output edges of one combinational arc and side state, one edge of a three-state arc. The plan itself is outside this tree.
     - The timed 2-core ``.ci/run`` in ``reports/budget.md``.

Checked and found sound in this round: every value of the sixteen CI results of ``make cells=ci`` of 46ba735 equals that of ``make cells=full`` of a6beedc, made with one deck a table (largest difference 0), and so do the wiring-shift results of inv_1 and clkbuf_8 and the reviewer's own grid runs of inv_1, mux2i_2 (with its non-unate S to Y, whose two side states switch the input in opposite directions) and a2bb2oi_1; no state passes from one edge's block into the next, because every row sets the input waveform and the load before its transient, ``let window`` restarts at 12 ns at each row, and ``destroy all`` clears the previous block's measures (a failed measure in the falling block read ``no such variable``, not the rising block's value); both edges of a side state lack the same added points in every refinement round, because the grid belongs to the arc; a failed two-edge run leaves the arc out, as a failed one-edge run did before; peak memory was 91.7 MB for the one-edge and the two-edge clkbuf_8 deck alike. Measured from an empty cache with two ngspice processes, inv_1 and nand2_2 went from 16 decks and 268 to 290 core-seconds to 8 decks and 205 to 217 core-seconds, about 8.5 s saved a deck. On 8 cores a cell of one deck a round (clkbuf_8, inv_1, inv_2) takes longer per round, about 2 to 3 minutes at worst on clkbuf_8's chain.

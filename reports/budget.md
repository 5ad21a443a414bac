# Budget

## CI on 2 cores

The run below is `.ci/run` of commit 46ba735 on a clean clone under /work, started as `env -i PATH=/usr/local/bin:/usr/bin:/bin HOME=<empty folder> CI=true PDK_ROOT=/opt/pdk taskset -c 6,7 bash .ci/run`, so `nproc` answered 2. This machine runs at 2.0 GHz, where one load of the sky130A models takes 7 to 11 s. The other six cores were busy for most of the run (`make cells=full` and its `signoff run`, a CI-sample build and a review's ngspice runs), which shares the memory bus, so the figures are an upper bound for an idle 2-core machine. The run exited 0 with `SIGNOFF PASS thread-pi-ci` and every test passed.

| Step | Time |
| --- | ---: |
| install packages (already installed) | 0 s |
| build and unit tests | 622 s |
| extract, check, lvs, fit, reduce, characterise, liberty, ceff, wiring shift, map | 1758 s |
| tests (unit and flow) | 152 s |
| signoff run (three faults, each built through the compiler cache) | 83 s |
| tests of signoff's decks | 1 s |
| reports | 1 s |
| whole run | 2617 s (43 min 37 s) |

Deck times are the wall time of each `ngspice -b` process, read from `build/run/decks/KEY/seconds`, with its model load. A characterisation deck holds both output edges of one combinational arc and side state, and one edge of a three-state arc. ebufn_4's capacitance-view decks include its disable check and its Z capacitance is listed apart. The one-net decks are the wiring shift's runs with one net's resistors put back, and the capacitance view alone, at the point of the largest resistance part.

| Cell | View | Decks | Core-minutes |
| --- | --- | ---: | ---: |
| a2bb2oi_1 | RC view | 12 | 10.6 |
| a2bb2oi_1 | capacitance view | 24 | 14.8 |
| clkbuf_8 | RC view | 1 | 1.8 |
| clkbuf_8 | capacitance view | 3 | 1.8 |
| clkbuf_8 | device view | 1 | 0.7 |
| clkbuf_8 | one net restored | 7 | 1.1 |
| clkbuf_8 | plain netlist | 1 | 0.7 |
| ebufn_4 | RC view | 5 | 3.3 |
| ebufn_4 | capacitance view | 14 | 6.4 |
| inv_1 | RC view | 1 | 0.4 |
| inv_1 | capacitance view | 4 | 1.0 |
| inv_1 | device view | 1 | 0.3 |
| inv_1 | one net restored | 6 | 1.1 |
| inv_1 | plain netlist | 1 | 0.3 |
| inv_2 | RC view | 1 | 0.5 |
| inv_2 | capacitance view | 3 | 1.5 |
| nand2_2 | RC view | 2 | 1.6 |
| nand2_2 | capacitance view | 5 | 3.0 |

| Other decks | Decks | Core-minutes |
| --- | ---: | ---: |
| a driver cell into a lumped Ceff (ceff step) | 3 | 0.4 |
| capacitance of a disabled output | 2 | 0.4 |
| driving-point admittance | 3 | 0.0 |
| load poles as buffered RC stages | 3 | 0.0 |
| pin capacitance | 15 | 2.6 |
| fitted ramp into the pi (ceff step) | 3 | 0.0 |
| reduced net against the full RC net (reduce step and its flow test) | 14 | 2.7 |
| two-port ac sweep | 6 | 0.3 |
| wiring resistance | 15 | 0.0 |

All 156 decks took 57.2 core-minutes.

The decks kept both cores busy for the 29 minutes of the make step. a2bb2oi_1 takes 25.4 of the 57.2 core-minutes, 14.8 on its capacitance view with refinement and 10.6 on its RC view at the written grid.

The 2-core `.ci/run` of 794c046, one deck a table, ran beside the same kind of load and reached its sign-off figures step at 3019 s (50 min 19 s), where it failed on ebufn_4's enable arc, which the sign-off figures could not yet name (mended before 46ba735). The two-edge decks of 46ba735 removed 61 model loads. The build step of that run took about 12.5 minutes and its make step about 35, read from the log's times while it ran (the log was not kept).

The plan puts dfxtp_1's constraint searches at about 17 core-minutes on the library view (design review NR-m2). At the rate of this run that is about 8.5 minutes on 2 cores, which would bring the run to about 52 minutes, past the 50 that CI is held to on 2 cores. The room is therefore not there yet. The flip-flops' issue must find it, for instance by the study of a step limit fine only around the edges that the plan names.

## CI on 8 cores

`.ci/run` of 652db21, which differs from 46ba735 in documents, reports and one failure message of the deck split, on a clean clone under /work with `env -i` and an empty HOME on all 8 cores of an otherwise quiet machine, exited 0 in 996 s (16 min 36 s): build and unit tests 240 s, make step 631 s, tests 60 s, signoff run 63 s, `SIGNOFF PASS thread-pi-ci`.

## Earlier runs

The sections below are the budget of the RC-view library, before the library moved to the capacitance view, and name their own runs.

The figures below come from one run of `.ci/run` on a clean clone of commit 486976a on this machine (8 cores, ngspice 45), unless a row names another run. Deck times are the wall time of each `ngspice -b` process, read from `build/run/decks/KEY/seconds`, and include the model load.

## Model load

| Run | Time |
| --- | --- |
| `tests/cases/studies/model_load.sp` (sky130A tt models, clkbuf_8 RC view, one operating point), three runs while that CI run was building | 2.79 s to 3.02 s |

## Decks

A deck holds one table: one arc, one output edge, every point that the cache lacks in that round.

| Cell | Elements in the RC view | Round | Points | Deck time | Per transient, less 2.9 s of model load |
| --- | --- | --- | --- | --- | --- |
| clkbuf_8 | 20 devices, 185 R, 169 C | 1 (fall, rise) | 85, 85 | 24.4 s, 25.8 s | 0.25 s, 0.27 s |
| clkbuf_8 | | 2 (fall, rise) | 95, 95 | 28.5 s, 25.1 s | 0.27 s, 0.23 s |
| inv_1 | 2 devices, 11 R, 24 C | 1 (fall, rise) | 85, 85 | 5.3 s, 5.6 s | 0.03 s, 0.03 s |
| inv_1 | | 2 (fall, rise) | 190, 190 | 6.5 s, 7.3 s | 0.02 s, 0.02 s |
| inv_1 | | 3 (fall, rise) | 198, 198 | 6.6 s, 7.8 s | 0.02 s, 0.02 s |

## Tables

| Cell | Grid written (slews by loads) | Refinements | Points simulated per edge | Table time, rounds added |
| --- | --- | --- | --- | --- |
| clkbuf_8 | 8 by 11 | 1 | 180 | about 52 s per edge |
| inv_1 | 13 by 17 | 2 | 473 | about 19 s per edge |

## Extraction and checks

Measured in the `.ci/run` of a clean clone of commit e891076 on this machine (8 cores), with the 15 cells and three nets of the extraction check.

| Step | Count | Time each |
| --- | --- | --- |
| Magic extraction with extresist and the capacitance rewrite | 15 cells, 3 nets | 0.8 s to 1.3 s (before the rewrite) |
| pin capacitance deck (model load, one operating point, one AC point) | 15 | 10.9 s mean, 15.3 s at most, while the characterisation decks ran beside them |
| wiring resistance deck (resistors only) | 15 | 0.02 s |

The checks therefore add about 3 core-minutes to CI, most of it model loads.

## LVS, fits and planted faults

| Step | Count | Time each | Run |
| --- | --- | --- | --- |
| netgen LVS of a device view against the kit CDL (`tcl/lvs.tcl`, which reads the whole CDL) | 15 cells | 0.97 s (fa_1) to 1.57 s (inv_4) | a loop over the 15 device views of the .ci/run of a6be4db, one netgen at a time on an idle machine |
| two-port sweep deck, linear (extrinsic network, net_short, net_branch, net_long): two sweeps of 53 frequencies | 4 | 0.02 s | the .ci/run of 3e49bcb |
| two-port sweep deck, cell (model load, DC transfer of a second copy, operating point, two sweeps) | clkbuf_8, inv_1 | 16.8 s, 8.8 s | the .ci/run of 3e49bcb |
| planted faults: a fresh `thread-pi` build in signoff's copy, then the step the patch touches | 2 | 99 s for both on 8 cores | the .ci/run of 3e49bcb |
| fault `ebufn_4_pulldown_length` alone | 1 | 48 s on 8 cores | the .ci/run of a6be4db |

The fresh builds were most of the faults' time. signoff runs faults with `OMP_NUM_THREADS=1`, so the Makefile takes its compile job count from `nproc` with that variable removed. A first run that honoured it compiled on one core and took 273 s for one fault.

Each fault's fresh tree now compiles through ccache, whose cache lies in `build/ccache` and travels with signoff's copy of `build/`. With the project root as base directory, a copy at another path hits every file that its patch leaves alone. In a copy with one changed line in `src/app/liberty.cpp`, 31 of 32 compiles hit and the one miss was that file. The times below are `signoff run signoff/thread-pi.toml --only faults` after a full build, with 2 cores taken by `taskset -c 6,7`.

| Faults | Fresh tree | Cores | Time | Run |
| --- | --- | --- | --- | --- |
| ebufn_4_pulldown_length, fit_resistance_zero | compiled in full | 8 | 112 s | f11dada on a quiet machine |
| the same | compiled in full | 2 | 382 s | f11dada on a quiet machine |
| the same | through ccache | 8 | 27 s | 7813699 |
| the same | through ccache | 2 | 28 s | 7813699 |
| the two above and pi_swap_net_long | through ccache | 8 | 54 s | the .ci/run of fdd851f |
| the same | through ccache | 2 | 75 s | the build of that .ci/run, again with `taskset -c 6,7` |

Those runs started the main build with LANG set, as signoff's fault builds have it. A `.ci/run` of 9f86ade started with `env -i`, so with no LANG in the main build, missed the cache on every file of every fault build, because ccache hashes LANG and the LC variables: its `signoff run` took 951 s on 2 cores and 327 s on 8. The Makefile now sets `CCACHE_SLOPPINESS=locale`. The rows below are `.ci/run` of 35b05d2 started as `env -i PATH=/usr/local/bin:/usr/bin:/bin HOME=<empty folder> CI=true bash .ci/run` on clean clones. A fault's build time runs from its `patch.log` to its `build.log` in `build/signoff/thread-pi/faults/`.

| Cores | ebufn_4_pulldown_length build | fit_resistance_zero build | pi_swap_net_long build | builds together | faults check | `signoff run` |
| --- | --- | --- | --- | --- | --- | --- |
| 8 | 18.7 s | 24.0 s | 12.0 s | 54.7 s | 64 s | 69 s |
| 2 (`taskset -c 6,7`) | 20.4 s | 27.6 s | 13.8 s | 61.8 s | 97 s | 103 s |

pi_swap_net_long adds its net_long decks to the fault's own time. Their text holds the copy's paths and the swapped pi, so all five run again in the copy (four proof decks of 41 to 44 s and 10 to 11 s, and the pole deck).

## Reduced nets

From the .ci/run of fdd851f on this machine (8 cores). Deck times are the wall time of each `ngspice -b` process and include the model load of the proof decks.

| Deck | Per net | Time each |
| --- | --- | --- |
| admittance sweep, linear, three decades at 20 points | 1 | under 0.05 s |
| proof, clkbuf_8 into the full net and the pi, 8 points, one edge | 2 | 29 to 50 s |
| proof, inv_1 into the full net and the pi, 8 points, one edge | 2 | 10 to 13 s |
| pole stages, linear, one point | 1 | 0.6 to 0.9 s |

The three nets take 18 decks and 309 core-seconds, about 5 core-minutes, in two rounds for each net. The proof decks of clkbuf_8 set the step's wall time, because its RC view holds 185 resistors and each point runs 6 ns past its input ramp.

## Effective capacitance

From the .ci/run of eecd15d on this machine (8 cores). The ceff step runs two decks a net for its second figures. Its own arithmetic, 32 points of two drivers and both edges a net with a secant of up to 7 steps each, took 0.49 s to 0.75 s a net with every deck cached (`/usr/bin/time` on 94bc146).

| Deck | Per net | Time each |
| --- | --- | --- |
| clkbuf_8's RC view into a lumped Ceff, one point (model load, one transient) | 1 | 9.7 to 10.5 s |
| fitted ramp and Rd into the pi, linear | 1 | 0.03 to 0.16 s |

The three nets take 6 decks and 30.5 core-seconds. The step runs after the liberty step, so it adds about 11 s to the wall time of the make step. In the .ci/run of 94bc146 the charge deck of net_short took 195 s, because its step followed the pi's fast mode, which lasts femtoseconds on a net of 9 Ohm; the step now follows the ramp and the slow mode.

## Wiring shift

From the .ci/run of 052aa78 on this machine (8 cores). The device view and the plain netlist are run at the written grid of each cell without centres, so each takes one deck per output edge; the runs with one net's wiring put back take one point per net and edge. Deck times are wall times of each `ngspice -b` process with its model load.

| Runs | clkbuf_8 | inv_1 |
| --- | --- | --- |
| RC view, for comparison (grid, centres and refinement rounds) | 4 decks, 316.3 s | 6 decks, 78.8 s |
| device view, written grid | 2 decks, 60.7 s | 2 decks, 26.3 s |
| plain netlist, written grid | 2 decks, 57.0 s | 2 decks, 28.3 s |
| one net's wiring put back, one point | 14 decks (7 nets), 126.9 s | 12 decks (6 nets), 108.5 s |

The wiring shift of the CI sample takes 46 decks and 408 core-seconds, about 6.8 core-minutes, against the 10 to 13 that the third review of the plan estimated (TR-8). The one-point decks are mostly model loads of about 9 s each. On 2 cores they would add about 3.5 minutes of wall time to the 17 min 32 s of 35b05d2, an estimate from these deck times and not a timed run, so CI runs the wiring shift on the CI sample, which today holds every written cell, and `make cells=full` runs the same cells.

## Side-state and two-input tables

Deck times of the .ci/run of 2f0e518 on a clean clone (8 cores, empty HOME), summed over every deck of each cell and view from `build/run/decks/KEY/seconds`. A table is one arc, side state and output edge. The probe decks are the wiring shift's one-point runs of each wired net at the largest shift.

| Cell | Tables (arcs, side states, edges) | RC view decks, points, core-seconds | Per table, RC view | Device view | Plain netlist | Probe decks, core-seconds |
| --- | --- | --- | --- | --- | --- | --- |
| a2bb2oi_1 | 24 (4, 3, 2) | 48, 4578, 1744 s | 73 s | 24 decks, 517 s | 24 decks, 496 s | 39, 515 s |
| nand2_2 | 4 (2, 1, 2) | 10, 1198, 335 s | 84 s | 4 decks, 92 s | 4 decks, 93 s | 8, 86 s |
| inv_2 | 2 (1, 1, 2) | 6, 1150, 150 s | 75 s | 2 decks, 41 s | 2 decks, 43 s | 6, 69 s |
| inv_1 | 2 (1, 1, 2) | 6, 1008, 106 s | 53 s | 2 decks, 35 s | 2 decks, 40 s | 6, 62 s |
| clkbuf_8 | 2 (1, 1, 2) | 4, 398, 368 s | 184 s | 2 decks, 58 s | 2 decks, 58 s | 7, 77 s |

The CI sample's decks take 4984 core-seconds (83 core-minutes), two thirds of them a2bb2oi_1's. In `make cells=full` mux2i_2 took 44 RC-view decks and 5627 core-seconds for its 12 tables, and fa_1 88 decks and 20973 core-seconds for its 36, while the load average stood near 20 on 8 cores, so those two figures are about 2.5 times an unloaded run's. `make cells=full` was not timed from a clean tree.

## ebufn_4

Deck times of the .ci/run of 29c2550 on a clean clone (8 cores, empty HOME, `env -i`), summed over every deck of ebufn_4 from `build/run/decks/KEY/seconds`. The disable check's decks are the disable decks that run only the listed unseen slews. The two hand-written second decks run outside the deck cache and were not timed.

| Part | Decks | Core-seconds | Tables or points |
| --- | ---: | ---: | --- |
| A to Z, RC view | 4 | 200 | 2 tables, 8 by 8 after one refinement, 246 points an edge |
| TE_B to Z three_state_enable, RC view | 4 | 199 | 2 tables, 8 by 8 after one refinement, 246 points an edge |
| TE_B to Z three_state_disable, RC view | 8 | 69 | 2 tables, 13 slews after three refinements, 50 runs an edge |
| device view, all three arcs | 6 | 102 | written grid |
| plain netlist, all three arcs | 6 | 106 | written grid |
| wiring shift probes | 11 | 105 | one point a wired net |
| disable check | 2 | 21 | 8 unseen slews an edge |
| Z capacitance | 2 | 22 | one deck a level of A, 37 bias points each |
| pin capacitance and wiring resistance checks | 2 | 7 | |
| all | 45 | 831 | about 14 core-minutes |

In the same run the make step took 641 s and the whole run 14 min 47 s, against 760 s and 17 min 32 s for 2f0e518 without ebufn_4. The two runs were not made under the same load, so the difference does not measure ebufn_4.

## CI steps

From `.ci/run` on clean clones with an empty HOME on this machine: fdd851f with all 8 cores, and af8df99 with 2 cores taken by `taskset -c 6,7` (`nproc` then answers 2). 35b05d2 was started under `env -i` on both. The earlier figures of 3e49bcb and 38bfbf7 had no reduce step and compiled each fault in full.

| Step | 3e49bcb, 8 cores | fdd851f, 8 cores | 35b05d2, 8 cores | eecd15d, 8 cores | 052aa78, 8 cores | 2f0e518, 8 cores | 29c2550, 8 cores | 38bfbf7, 2 cores | af8df99, 2 cores | 35b05d2, 2 cores | 7b37600, 2 cores |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| install packages (already installed) | 0 s | 0 s | 0 s | 0 s | 0 s | 0 s | 0 s | | 0 s | 0 s | 0 s |
| build and unit tests | 99 s | 130 s | 115 s | 140 s | 187 s | 198 s | 173 s | | 281 s | 377 s | 518 s |
| extract, check, lvs, fit, reduce, characterise, liberty (ceff from eecd15d, wiring shift from 052aa78, the sample of five cells from 2f0e518, ebufn_4 from 29c2550) | 164 s | 224 s | 220 s | 249 s | 269 s | 760 s | 641 s | | 496 s | 496 s | 2419 s |
| tests (unit and flow) | 12 s | 15 s | 16 s | 18 s | 18 s | 20 s | 14 s | | 48 s | 76 s | 84 s |
| signoff run | 104 s, two faults | 58 s, three faults | 69 s, three faults | 73 s, three faults | 71 s, three faults | 73 s, three faults | 58 s, three faults | 478 s, two faults | 87 s, three faults | 103 s, three faults | 87 s, three faults |
| whole run | | 7 min 7 s | 7 min 0 s | 8 min 0 s | 9 min 6 s | 17 min 32 s | 14 min 47 s | 19 min 58 s | 15 min 12 s | 17 min 32 s | 51 min 48 s |

The sample of 2f0e518 (clkbuf_8, a2bb2oi_1, inv_1, inv_2 and nand2_2, each on three views with its wiring shift) was not run on 2 cores. An estimate from the figures above: the make step of 35b05d2 took 496 s on 2 cores, and the new sample adds about 66 core-minutes of decks (83 against about 17 for clkbuf_8 and inv_1 with their wiring shift), so about 33 minutes more, and the whole run comes to about 50 minutes, inside the 60 but with little room. ebufn_4 adds about 14 core-minutes more (the table above). The .ci/run of 7b37600, with ebufn_4 in the sample, was then timed on a clean clone under `env -i` with an empty HOME and 2 cores taken by `taskset -c 0,1` (`nproc` answered 2): 51 min 48 s, with the make step at 2419 s, so the 60 minutes leave about 8 minutes for the flip-flops of the sample.

On 2 cores the ceff step adds its 30.5 core-seconds, about 15 s of wall time after the liberty step, to the 17 min 32 s of 35b05d2; that is an estimate from the 8-core run, not a timed run.

On 2 cores the reduce step's 18 decks took 334 core-seconds. In the .ci/run of e891076 the characterisation decks took 43.7 s on average and 86.4 s at most (clkbuf_8), so the make step is set by clkbuf_8's rounds.

## Estimate for the whole CI sample

The CI sample of the plan has 40 delay tables and 4 constraint tables. A table costs its model loads (2.9 s a round, two or three rounds) and 180 to 470 transients. Per transient the cost grows with the RC view, from 0.02 s for inv_1 to 0.27 s for clkbuf_8. Taking 0.15 s for the mid-sized cells, a delay table costs about 35 s, so the 40 tables cost about 23 core-minutes. The 4 constraint tables of 9 points, at about 15 bisection steps a point and 0.3 s a transient, add about 3 core-minutes. The whole sample is then about 26 core-minutes, or 13 minutes on 2 cores before sign-off. Rounds run one after another for each cell, so on 8 cores the wall time is set by the cell with the most rounds.

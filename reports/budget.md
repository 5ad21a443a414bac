# Budget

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

The fresh builds are most of the faults' time. signoff runs faults with `OMP_NUM_THREADS=1`, so the Makefile takes its compile job count from `nproc` with that variable removed. A first run that honoured it compiled on one core and took 273 s for one fault.

## CI steps

From the .ci/run of a clean clone of 3e49bcb on this machine (8 cores).

| Step | Time |
| --- | --- |
| install packages (already installed) | 0 s |
| build and unit tests | 99 s |
| extract, check, lvs, fit, characterise, liberty (`make -j8 cells=ci`) | 164 s |
| tests (unit and flow) | 12 s |
| signoff run, with two planted faults | 104 s |

In the .ci/run of e891076 the characterisation decks took 43.7 s on average and 86.4 s at most (clkbuf_8), so the make step is set by clkbuf_8's rounds. Nothing was timed on 2 cores.

## Estimate for the whole CI sample

The CI sample of the plan has 40 delay tables and 4 constraint tables. A table costs its model loads (2.9 s a round, two or three rounds) and 180 to 470 transients. Per transient the cost grows with the RC view, from 0.02 s for inv_1 to 0.27 s for clkbuf_8. Taking 0.15 s for the mid-sized cells, a delay table costs about 35 s, so the 40 tables cost about 23 core-minutes. The 4 constraint tables of 9 points, at about 15 bisection steps a point and 0.3 s a transient, add about 3 core-minutes. The whole sample is then about 26 core-minutes, or 13 minutes on 2 cores before sign-off. Rounds run one after another for each cell, so on 8 cores the wall time is set by the cell with the most rounds.

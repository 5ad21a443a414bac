# Sign-off of the full cell set

`signoff run signoff/thread-pi.toml -D cells=full` on the library of `make cells=full` of commit a6beedc, with `signoff/pending` as committed in that commit, run with 6 cores (`taskset -c 0-5`) while a 2-core `.ci/run` used the other two. Every cell is characterised on its capacitance view, the view that `signoff/cells-full.toml` names as `build/netlist/{cell}.sp`, so signoff simulates the same netlist that the tables were measured on.

| Check | Verdict | Items |
| --- | --- | --- |
| lock | PASS | 2 of 2 |
| liberty | PASS | 43 of 43 |
| logic | PASS | 14 of 14 |
| arcs | PASS | 231 of 231 |
| reference | PASS | 1 of 1: 6.518% (at most 10), the median of 12540 entries, ebufn_4 furthest at 13.6% |
| faults | PASS | 3 of 3, 798 s (each fault compiled its tree in full, because the main build of that run kept its compiler cache outside the tree) |
| spec, rebuilt, goals | N/A | no rows, no committed full library, no goal |

The last line was `SIGNOFF PASS thread-pi-full: 6 passed; not applicable: spec, rebuilt, goals`. The library holds all thirteen cells of the set: a2bb2oi_1, mux2i_2, fa_1, ebufn_4, clkbuf_1, clkbuf_2, clkbuf_4, clkbuf_8, inv_1, inv_2, inv_4, nand2_1 and nand2_2. signoff notes that it does not simulate three_state_disable, whose tables the project's disable check holds (`reports/three_state.md`), and that it compares capacitance only roughly. The medians of each cell on the four views are in `reports/cell_medians.md`.

On the RC view, before the library moved to the capacitance view, the twelve cells of 05ce6c7 failed reference at 13.419% over 11580 entries and every logic gate had to leave the library (design review CM-1).

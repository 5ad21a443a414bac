# Sign-off of the full cell set

`signoff run signoff/thread-pi.toml -D cells=full` on the library of `make cells=full` of commit 8c12d9e, with `signoff/pending` as committed in 74c4563, run on 8 cores after the build. Every cell is characterised on its capacitance view, the view that `signoff/cells-full.toml` names as `build/netlist/{cell}.sp`, so signoff simulates the same netlist that the tables were measured on.

| Check | Verdict | Items |
| --- | --- | --- |
| lock | PASS | 2 of 2 |
| liberty | PASS | 43 of 43 |
| logic | PASS | 14 of 14 |
| arcs | OPEN | 218 of 231; the 13 that miss are ebufn_4's delay and slew items into Z, by 5.0% to 49.8%, and all stand on the one `tool:` row of `signoff/pending` |
| reference | PASS | 1 of 1: 6.5459% (at most 10), the median of 12540 entries, ebufn_4 furthest at 18.3% |
| faults | PASS | 3 of 3, 303 s |
| spec, rebuilt, goals | N/A | no rows, no committed full library, no goal |

The last line was `SIGNOFF OPEN thread-pi-full (not signed off): 5 passed; open: arcs; not applicable: spec, rebuilt, goals`. The library holds all thirteen cells of the set: a2bb2oi_1, mux2i_2, fa_1, ebufn_4, clkbuf_1, clkbuf_2, clkbuf_4, clkbuf_8, inv_1, inv_2, inv_4, nand2_1 and nand2_2. signoff's arcs check places ebufn_4's whole load index on Z as an external capacitor, while the written index is the net's total capacitance with Z's own 9.071 fF in it, so its runs are 9.071 fF heavier than the entries they check. `ThreeStateSta.OffGridPointsAgreeWithNgspice` holds the same arcs through OpenSTA's `report_dcalc` against ngspice instead. signoff notes that it does not simulate three_state_disable, whose tables the project's disable check holds (`reports/three_state.md`), and that it compares capacitance only roughly. The medians of each cell on the four views are in `reports/cell_medians.md`.

On the RC view, before the library moved to the capacitance view, the twelve cells of 05ce6c7 failed reference at 13.419% over 11580 entries and every logic gate had to leave the library (design review CM-1).

# Sign-off of the full cell set

`signoff run signoff/thread-pi.toml -D cells=full` on the library of `make cells=full` of commit 69cf41b, with `signoff/pending` as committed in that commit. The run of 46269aa before it, on the same library, took 88 s on 8 cores, 83 s of it the three faults, with the same verdicts.

| Check | Verdict | Items |
| --- | --- | --- |
| lock | PASS | 2 of 2 |
| liberty | OPEN | 16 of 25; the nine cells that leave for the library median are not in the library, each with its row |
| logic | PASS | 4 of 4 |
| arcs | PASS | 36 of 36 |
| reference | PASS | 1 of 1 |
| faults | PASS | 3 of 3 |
| spec, rebuilt, goals | N/A | no rows, no committed full library, no goal |

The last line was `SIGNOFF OPEN thread-pi-full (not signed off)`. The library holds clkbuf_2, clkbuf_4, clkbuf_8 and inv_2. Every cell of the set was characterised. ebufn_4 leaves first, at 24.1% against the kit on its RC view, and the rest leave as in the run of 05ce6c7 before ebufn_4 joined the set (fa_1, a2bb2oi_1, clkbuf_1, nand2_1, nand2_2, mux2i_2, inv_1, inv_4). The medians of each cell and the order in which they leave are in `reports/cell_medians.md`.

## Trial with ebufn_4 written

The liberty step was run on the CI sample's results of the working tree before 46269aa with ebufn_4's row taken off a copy of `signoff/pending`, which wrote clkbuf_8, ebufn_4 and inv_2, and `signoff run signoff/thread-pi.toml -D cells=ci --only logic,liberty,arcs,reference` was run on that library.

| Check | Verdict | Items |
| --- | --- | --- |
| logic | PASS | 3 of 3 |
| arcs | PASS | 36 of 36, 22 of them ebufn_4's: A to Z and the TE_B enable, delay and slew of both edges at a grid point and between points, and the capacitance of A and TE_B |
| liberty | FAIL | the three cells left out, as in CI, and the pending row of ebufn_4, under which nothing failed in the trial |
| reference | FAIL | 12.146% over 1988 entries, ebufn_4 furthest at 24.1% |

signoff notes that it does not simulate three_state_disable. The project's disable check and second decks cover that arc (`reports/three_state.md`).

With all twelve cells of 05ce6c7 written, `--only logic,liberty,arcs,reference` passed logic (13 of 13), liberty (40 of 40) and arcs (213 of 213), and failed reference at 13.419%, the median of 11580 entries, with fa_1 furthest at 18.6%.

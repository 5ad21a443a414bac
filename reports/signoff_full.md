# Sign-off of the full cell set

`signoff run signoff/thread-pi.toml -D cells=full` on the library of `make cells=full` of commit 05ce6c7, with `signoff/pending` as committed beside this report. It took 117 s on 8 cores, 112 s of it the three faults.

| Check | Verdict | Items |
| --- | --- | --- |
| lock | PASS | 2 of 2 |
| liberty | OPEN | 16 of 24; the eight cells that leave for the library median are not in the library, each with its row |
| logic | PASS | 4 of 4 |
| arcs | PASS | 36 of 36 |
| reference | PASS | 1 of 1 |
| faults | PASS | 3 of 3 |
| spec, rebuilt, goals | N/A | no rows, no committed full library, no goal |

The last line was `SIGNOFF OPEN thread-pi-full (not signed off)`. The library holds clkbuf_2, clkbuf_4, clkbuf_8 and inv_2. Every cell of the set was characterised, and with all twelve written, `--only logic,liberty,arcs,reference` passed logic (13 of 13), liberty (40 of 40) and arcs (213 of 213), and failed reference at 13.419%, the median of 11580 entries, with fa_1 furthest at 18.6%. The medians of each cell and the order in which they leave are in `reports/cell_medians.md`.

# Far-end slew of net_long through a single Elmore pole

This study answers case SR-1 of the design review. It was made by `python3 reports/far_end_pole/study.py` (ngspice 45 decks written and run by the script) and `python3 reports/far_end_pole/report.py`, and `modal_check.py` solves the same ladder by its eigenvectors in numpy as a second calculation. net_long is not drawn yet, so the line is the plan's estimate of it (1340 Ohm, 127 fF), not an extraction.

## Setup

The line is 1340 Ohm and 127 fF (RC = 170.18 ps), modelled as a 1000-section trapezoidal RC ladder. A 1 V step with a 0.1 ps ramp drives it through Rs of 500, 0 or 200 Ohm, and the far-end load CL is 0 or 10 fF. Delays run from the 50% point of the source to the 50% point of the node. Slews are 20% to 80%. Every deck runs in ngspice 45 in batch mode (`num_threads=1`, reltol 1e-5, maximum step 0.05 ps).

The pi model comes from the first three driving-point admittance moments of the ladder with its load: c_far = y2^2/y3, c_near = y1 - c_far, r_pi = -y3^2/y2^3. With CL = 0 this gives C/6, 5C/6 and 12R/25 to four digits. The single-pole estimate passes the pi's near-end voltage through an ideal buffer into an RC with tau equal to the Elmore delay from the driver pin to the far end, R(C/2 + CL), without Rs. The two-pole estimate passes the same near-end voltage through 1/(1 + b1 s + b2 s^2), with b1 = -m1 and b2 = m1^2 - m2, where m1 and m2 are the ladder's far-end transfer moments. Both roots are real, so the filter is built as two buffered RC stages. "Swapped" means the same single pole applied to a pi with c_near and c_far exchanged.

## Far end

Errors are (estimate - full line) / full line.

| Rs (Ohm) | CL (fF) | full d50 ps (RC) | full slew ps (RC) | 1-pole d50 ps (RC) | 1-pole slew ps (RC) | 1-pole d50 err % | 1-pole slew err % | swapped d50 err % | swapped slew err % | 2-pole d50 ps | 2-pole slew ps | 2-pole d50 err % | 2-pole slew err % |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 500 | 0 | 110.6 (0.650) | 175.4 (1.031) | 109.1 (0.641) | 195.6 (1.150) | -1.4 | +11.5 | +11.8 | -6.5 | 111.5 | 175.5 | +0.8 | +0.0 |
| 0 | 0 | 64.5 (0.379) | 96.2 (0.565) | 59.0 (0.347) | 118.0 (0.693) | -8.5 | +22.6 | -8.5 | +22.6 | 66.2 | 98.3 | +2.7 | +2.2 |
| 200 | 0 | 83.3 (0.489) | 126.6 (0.744) | 79.6 (0.468) | 148.2 (0.871) | -4.4 | +17.1 | +4.2 | +1.3 | 84.6 | 127.5 | +1.6 | +0.8 |
| 500 | 10 | 124.3 (0.731) | 197.0 (1.158) | 122.4 (0.719) | 220.2 (1.294) | -1.6 | +11.8 | +11.5 | -6.3 | 125.3 | 197.2 | +0.8 | +0.1 |
| 0 | 10 | 74.5 (0.438) | 111.9 (0.657) | 68.3 (0.401) | 136.5 (0.802) | -8.3 | +22.0 | -8.3 | +22.0 | 76.4 | 114.2 | +2.6 | +2.0 |
| 200 | 10 | 94.8 (0.557) | 144.5 (0.849) | 90.5 (0.532) | 169.2 (0.994) | -4.6 | +17.0 | +3.6 | +1.7 | 96.3 | 145.6 | +1.6 | +0.8 |

## Near end

The swapped pi changes the near-end waveform strongly. With Rs = 0, the near end is the source step in every model.

| Rs (Ohm) | CL (fF) | full near d50 ps | pi near d50 ps | swapped near d50 ps | full near slew ps | pi near slew ps | pi near slew err % | swapped near slew ps | swapped near slew err % |
|---|---|---|---|---|---|---|---|---|---|
| 500 | 0 | 14.0 | 12.1 | 42.7 | 108.8 | 107.8 | -0.9 | 90.5 | -16.8 |
| 0 | 0 | 0.0 | 0.0 | 0.0 | 0.1 | 0.1 | (step) | 0.1 | (step) |
| 200 | 0 | 2.2 | 3.4 | 16.2 | 26.5 | 21.3 | -19.6 | 36.2 | +36.7 |
| 500 | 10 | 14.0 | 12.4 | 45.9 | 116.1 | 115.0 | -0.9 | 97.8 | -15.8 |
| 0 | 10 | 0.0 | 0.0 | 0.0 | 0.1 | 0.1 | (step) | 0.1 | (step) |
| 200 | 10 | 2.2 | 3.6 | 17.4 | 26.5 | 19.0 | -28.2 | 38.9 | +46.9 |

## Where the error comes from

These columns apply the same filters to the full line's own near-end waveform. The last two columns give the pi's internal far node.

| Rs (Ohm) | CL (fF) | 1-pole on full near end: d50 err % | slew err % | 2-pole on full near end: d50 err % | slew err % | pi far node: d50 err % | slew err % |
|---|---|---|---|---|---|---|---|
| 500 | 0 | -1.2 | +11.3 | +1.0 | -0.1 | -15.8 | -0.5 |
| 0 | 0 | -8.5 | +22.6 | +2.7 | +2.2 | -26.8 | -1.9 |
| 200 | 0 | -4.3 | +16.9 | +1.8 | +0.7 | -21.0 | -1.1 |
| 500 | 10 | -1.4 | +11.5 | +1.0 | -0.1 | -16.0 | -0.6 |
| 0 | 10 | -8.3 | +22.0 | +2.6 | +2.0 | -26.3 | -1.9 |
| 200 | 10 | -4.4 | +16.8 | +1.8 | +0.7 | -20.9 | -1.1 |

## Model values

| CL (fF) | c_near fF | c_far fF | r_pi Ohm | Elmore tau ps | b1 ps | b2 ps^2 | poles t1, t2 ps |
|---|---|---|---|---|---|---|---|
| 0 | 21.167 | 105.833 | 643.20 | 85.09 | 85.09 | 1206.7 | 67.11, 17.98 |
| 10 | 22.811 | 114.189 | 693.31 | 98.49 | 98.49 | 1586.8 | 78.20, 20.29 |

## Findings

The reviewer's case holds. With Rs = 500 Ohm and no load, the full line gives a far-end slew of 175.4 ps (1.031 RC). The single pole gives 195.6 ps (1.150 RC), which is 11.5% high against a 5% bound. The error grows as the driver gets stronger: 17.1% at 200 Ohm and 22.6% at 0 Ohm. A 10 fF load leaves it nearly unchanged (11.8%, 17.0% and 22.0%). The 50% delay from the single pole stays within 5% for Rs = 500 and 200 Ohm (-1.4% and -4.4%), but at Rs = 0 it is 8.5% low. The pi model is not the cause. The same pole applied to the full line's exact near-end waveform is 11.3% high on slew, and the pi's near-end slew is within 1% at Rs = 500 Ohm. The error comes from representing the line's far-end transfer with one pole.

Swapping the pi capacitors brings the slew error at Rs = 500 Ohm to -6.5%. This is a cancellation, not a fix. With the capacitors swapped, the near-end slew is 16.8% low and the far-end delay is 11.8% high. At Rs = 0 the swap has no effect (22.6%).

The two-pole transfer fitted to m1 and m2 brings every case within 5%. The slew error is +0.0% to +2.2% and the delay error is +0.8% to +2.7%. The largest errors occur at Rs = 0.

The pi's near-end waveform is itself poor when the driver is stiff. At Rs = 200 Ohm its near-end slew is 19.6% low (28.2% with 10 fF), although the near-end slew there is only 26.5 ps. This matters only where the near-end slew is used directly.

## Files

`study.py` writes the decks to `decks/`, runs them and stores the measurements in `results_1000.json`. `report.py` prints the tables above. `modal_check.py` solves the ladder by eigenvectors. For the full line with CL = 0, it gives 110.59 ps and 175.44 ps at Rs = 500 Ohm, and 64.46 ps and 96.22 ps at Rs = 0, the same as ngspice to the printed digits. Two reruns changed no measurement by more than 1e-5 relative: one with 500 sections (`check_n500`), and one with a 0.02 ps maximum step (`check_dt`).

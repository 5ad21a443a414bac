# thread-pi

thread-pi measures how the wiring inside sky130_fd_sc_hd cells moves their delay. Magic extracts each cell from the PDK layout with resistance, the `prepare` step puts the extracted netlist in the PDK netlist's port order, and ngspice characterises the RC view into NLDM delay and transition tables. The tables are written as a Liberty library that OpenSTA and Yosys read. Every number in that library comes from the project's own ngspice runs. The reduction of routed nets to pi models and SPEF is planned and listed as open in `signoff/pending`.

## Commands

Both commands install the Debian packages they need (as root) and run on a fresh machine of the `chip` kind, which carries Magic, ngspice 45, netgen, OpenSTA, Yosys, `signoff` and the sky130A PDK under `$PDK_ROOT`.

| Command | What it does |
| --- | --- |
| `make deps all` | builds `thread-pi`, extracts and characterises the CI cell set, and writes `build/lib/tt/thread_pi_sky130_fd_sc_hd__tt_025C_1v80.lib` |
| `make deps test` | builds the library as above, then runs the unit tests and the flow tests with ctest |

`make cells=full` builds the whole cell list of `signoff/cells-full.toml`. `make signoff` runs the sign-off on what was built. CI runs `.ci/run`, which calls both commands, runs `signoff run signoff/thread-pi.toml -D cells=ci` whole, prints `signoff/pending` and the time of each step.

## Sign-off

The project needs the `signoff` tool installed on the machine. It reads the written Liberty in OpenSTA and Yosys, simulates each delay and transition table again in ngspice on and between grid points, compares pin capacitance, and holds the library's median error against the PDK's tt tables. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending` with its reason. The limits are the specification's, in the locked file `signoff/thread-pi.limits.toml`.

## Flow

| Step | Tool | Reads | Writes |
| --- | --- | --- | --- |
| extract | Magic (`tcl/extract.tcl`) | PDK .mag view | `build/extract/CELL.spice` |
| prepare | `thread-pi prepare` | extracted netlist, PDK SPICE netlist | `build/netlist/CELL.sp` (RC view), `build/netlist/CELL.lvs.sp` (device view) |
| characterise | `thread-pi characterise`, ngspice | RC view, PDK tt Liberty header and index values, `decks/delay.sp` | `build/char/CELL.json` |
| liberty | `thread-pi liberty` | characterisation results, PDK tt Liberty header | `build/lib/tt/*.lib`, `build/report/left_out.txt` |
| signoff | `signoff run` | Liberty, RC views | `build/signoff/thread-pi/report.json` |
| figures | `thread-pi signoff-figures` | report.json, `models/reference.tt.csv` | `build/report/signoff_figures.md` |

Characterisation runs in rounds. The tool writes every deck that the cache lacks into `build/cache/KEY.sp`, where KEY is the SHA-256 of the deck text, and exits with status 3. The Makefile then runs those decks with `make -j`, one ngspice process per deck in its own folder under `build/run/decks/`, and the tool is called again. A deck holds one table (one arc and output edge) and loops over slews and loads with `foreach` and `alter` after loading the models once. The deck text carries the SHA-256 of every file it reads, through nested `.lib` and `.include` lines, and the ngspice version, so a change to a model file or netlist changes the key. A run that ngspice ends with an error is kept as `KEY.err`, and its arc is left out and listed. An interrupted run leaves no entry.

The grid starts from the PDK's own slew and load indices. Every grid cell's centre is simulated too, and a slew and load midpoint are added where bilinear interpolation misses the centre by more than 2.5% or 1 ps, whichever is larger. This leaves half of the specification's 5% or 2 ps for the difference between the project's decks and those of `signoff`. After three refinements an arc that still misses is left out of the library and listed.

The figures step reads signoff's report. It holds the difference between the project's tables and signoff's own ngspice runs at grid points to the other half of the bound (2.5% or 1 ps) and fails CI beyond it, and it prints histograms of the error against the PDK's tables for each class of arc. A cell that the open-items list names as absent (`thread-pi:liberty:CELL/tt/present`) is characterised but left out of the written library, and the row gives its measured error.

## Tests

| Suite | Kind | What it holds |
| --- | --- | --- |
| `Netlist*` | unit | SPICE reading, port order against the PDK netlist, the device view |
| `Spice*` | unit | cache key through nested includes, loop rule, strict result parser on real ngspice output |
| `Liberty*` | unit | PDK header and cell reader, bilinear interpolation, refinement, writer, function strings, open-items rows |
| `Deck*` | unit | template fields and the input edge |
| `SignoffFigures*` | unit | grid-point difference and histograms |
| `SecondSimulation*` | flow | hand-written ngspice decks in `tests/cases/second/` against the written tables and pin capacitance |

## Packages

CMake, GoogleTest, Eigen 3, toml++, nlohmann-json, CLI11 and OpenSSL libcrypto come from Debian 13 packages under their usual names. No package stands in for another.

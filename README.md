# thread-pi

thread-pi measures how the wiring inside sky130_fd_sc_hd cells, and the nets between them, moves delay. Magic extracts each cell from the PDK layout with resistance, the `prepare` step puts the extracted netlist in the PDK netlist's port order and writes it as three views (RC, capacitance and device), the `check` step measures the wiring resistance and capacitance of every net and holds it to Magic's own extraction, to the PDK netlist and to ngspice, and netgen compares each cell's devices with the PDK's CDL. An ngspice AC sweep of each CI cell and test net as a two-port is fitted to the lumped resistances and inductances of the semianalytical BSIM3v3 extraction, a method first proven on that paper's extrinsic network. Three test nets are drawn by the project and extracted the same way, and each is reduced to the pi of its first three admittance moments with poles at each load, proven against the full extracted net at points that no characterisation grid holds. ngspice characterises the capacitance view, in which every resistor is shorted and every capacitor kept, into NLDM delay and transition tables, because the PDK's tables follow a capacitance-only extraction, ebufn_4's three-state enable and disable arcs among them, with its output capacitance measured with the driver off, which are written as a Liberty library that OpenSTA and Yosys read. Every number in that library comes from the project's own ngspice runs. The cells' own wiring resistance is measured apart, as the resistance part of the wiring shift, beside its junction and capacitance parts. After the library is written, the ceff step fits a ramp-plus-resistor driver to each driver cell's tables, solves the effective capacitance that it sees through each net's pi, and holds the project's own delay calculation to the same unseen points. Yosys maps a 4-bit ripple adder onto the written library, and the map check holds the mapped netlist to the library's cells and to the cell counts that Yosys printed. The SPEF of the reduced nets and the timed paths are planned and listed as open in `signoff/pending`.

## Commands

Both commands install the Debian packages they need (as root) and run on a fresh machine of the `chip` kind, which carries Magic, ngspice 45, netgen, OpenSTA, Yosys, `signoff` and the sky130A PDK under `$PDK_ROOT`.

| Command | What it does |
| --- | --- |
| `make deps all` | builds `thread-pi`, extracts and checks every cell and test net, characterises the CI cell set on its capacitance view, runs its RC view at the written grid and the device view and plain netlist of inv_1 and clkbuf_8, runs LVS on every extracted cell, fits the two-ports, reduces the test nets and solves their effective capacitance, and writes `build/lib/tt/thread_pi_sky130_fd_sc_hd__tt_025C_1v80.lib`, `build/report/extraction.md`, `build/report/lvs.md`, `build/report/lumped.md`, `build/report/reduction.md`, `build/report/wiring_shift.md`, `build/report/cell_medians.md`, `build/report/three_state.md` and `build/report/map.md` |
| `make deps test` | builds the library as above, then runs the unit tests and the flow tests with ctest |

`make cells=full` builds the whole cell list of `signoff/cells-full.toml`. `make check` runs only the extraction and its checks, `make lvs` only the extraction and LVS, `make fit` only the two-port fits and what they read, `make reduce` only the reduced nets and what they read, `make ceff` the effective capacitance of each net, which needs the written library, `make shift` the wiring shift of every characterised cell, and `make map` the Yosys mapping of `tests/cases/map` onto the written library. `make signoff` runs the sign-off on what was built, and `make medians-signoff` writes the cell medians again with signoff's figures once it has run. CI runs `.ci/run`, which calls both commands, runs `signoff run signoff/thread-pi.toml -D cells=ci` whole, prints the extraction figures, the LVS table, the fitted elements, the reduced nets and the ceff step with their error histograms, the wiring shift, the cell medians, the three-state arcs, the mapped cell counts, signoff's figures with the error histograms of each class, `signoff/pending`, the job count and the time of each step, and runs `.ci/accuracy-guard` on the list.

## Sign-off

The project needs the `signoff` tool installed on the machine. It reads the written Liberty in OpenSTA and Yosys, simulates each delay and transition table again in ngspice on and between grid points, compares pin capacitance, and holds the library's median error against the PDK's tt tables. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending` with its reason. The limits are the specification's, in the locked file `signoff/thread-pi.limits.toml`. Each cell set runs under its own name (`thread-pi-ci`, `thread-pi-full`), so a `thread-pi-full:` row of `signoff/pending` holds for the full set alone, while a `thread-pi:` row holds for both. A cell left out of the written library stands in `signoff/pending` as `NAME:liberty:CELL/tt/present`, and signoff then ends `SIGNOFF OPEN`, not `PASS`, for as long as the row stands. signoff's arcs check places the whole load index of ebufn_4's Z on the pin as an external capacitor, while the written index is the net's total capacitance, Z's own included, as OpenSTA reads it, so ebufn_4's delay and slew items into Z stand as one `tool:` row of `signoff/pending` and every sign-off of a library that holds ebufn_4 ends `SIGNOFF OPEN`. `ThreeStateSta.OffGridPointsAgreeWithNgspice` stands in for them, and `thread-pi signoff-figures` names every item that the row's pattern holds apart and holds no deck difference on it, passed or not, because signoff ran it on another load than the entry's. It reads the written library in OpenSTA and compares `report_dcalc` of A to Z and the enable arc, both output edges, at 30 ps and 300 ps into 7.3 fF and 41.3 fF on Z, with ngspice runs of the capacitance view (`tests/cases/three_state/sta_points.sp`) driven by the same ramp into the same capacitor, and fails CI when one of the 32 figures misses 5% or 2 ps. `.ci/accuracy-guard` lets that one row stand and no other arcs row.

## Flow

| Step | Tool | Reads | Writes |
| --- | --- | --- | --- |
| extract | Magic (`tcl/extract.tcl`) | PDK .mag view | `build/extract/CELL.spice`, `build/extract/CELL.ext` (Magic's figures before extresist) |
| layout | Magic (`layout/nets.tcl`) | the drawing in the script | `build/extract/NET.spice`, `build/extract/NET.ext`, `build/layout/NET.geometry` |
| prepare | `thread-pi prepare` | extracted netlist, PDK SPICE netlist | `build/netlist/CELL.sp` (capacitance view, the library view), `build/netlist/CELL.rc.sp` (RC view, capacitors in a fixed order), `build/netlist/CELL.lvs.sp` (device view) |
| lvs | netgen (`tcl/lvs.tcl`, `tcl/netgen_setup.tcl`) | device view, PDK CDL | `build/lvs/CELL.log` (netgen's comparison), `build/lvs/CELL.result` (pass or fail and netgen's summary) |
| lvs report | `thread-pi lvs-report` | every LVS result, `signoff/pending` | `build/report/lvs.md` |
| check | `thread-pi check`, ngspice | RC, capacitance and device views, `.ext`, PDK netlist and tt Liberty, `decks/pin_capacitance.sp`, `decks/net_resistance.sp` | `build/check/CELL.json` |
| check-net | `thread-pi check-net` | net netlist, `.ext`, geometry, Magic technology file | `build/check/NET.json` |
| extraction report | `thread-pi extraction-report` | every check result, `signoff/pending` | `build/report/extraction.csv`, `build/report/extraction.md` |
| fit | `thread-pi fit`, ngspice | two-port netlist, `decks/two_port_ac.sp`, PDK tt Liberty (cells), check-net result (nets) | `build/fit/NAME.json` |
| lumped report | `thread-pi lumped-report` | every fit, the check results, `signoff/pending` | `build/report/lumped.csv`, `build/report/lumped.md` |
| reduce | `thread-pi reduce`, ngspice | net netlist, check-net result, `tests/cases/reduce/cases.txt`, the drivers' capacitance views, PDK tt Liberty header and index values, `decks/reduced_net.sp`, `decks/net_admittance.sp`, `decks/pole_response.sp`, `signoff/pending` | `build/reduce/NET.json` |
| reduction report | `thread-pi reduction-report` | every reduce result, every ceff result (`--ceff`) | `build/report/reduction.md` |
| characterise | `thread-pi characterise`, ngspice | capacitance view, PDK tt Liberty header and index values, `decks/delay.sp`, `decks/three_state_enable.sp`, `decks/three_state_disable.sp` | `build/char/CELL.json` |
| characterise again | `thread-pi characterise --grid-from`, ngspice | the capacitance view's result, the RC view, the device view, the PDK SPICE netlist | `build/char/CELL.rc.json`, `build/char/CELL.device.json`, `build/char/CELL.plain.json` |
| wiring shift | `thread-pi wiring-shift`, ngspice | the capacitance view's and RC view's results, the device view's and plain netlist's where they are run, the capacitance, RC and device views, `decks/delay.sp` | `build/shift/CELL.json`, `build/shift/CELL.NET.sp` (the capacitance view with one net's resistors) |
| wiring-shift report | `thread-pi wiring-shift-report` | every wiring-shift result | `build/report/wiring_shift.md` |
| Z capacitance | `thread-pi z-capacitance`, ngspice | capacitance view of a three-state cell, PDK tt Liberty header, pins and supplies, `decks/z_capacitance.sp` | `build/char/CELL.zcap.json` |
| disable check | `thread-pi disable-check`, ngspice | the capacitance view and its result, `tests/cases/three_state/disable_slews.txt`, the deck templates | `build/three_state/CELL.disable.json` |
| second decks | ngspice | `tests/cases/three_state/*.sp` with the models and the capacitance view filled in | `build/three_state/NAME.out` |
| three-state report | `thread-pi three-state-report` | ebufn_4's results on the capacitance and RC views, and on the device view and plain netlist where they are run, the disable check, the Z capacitance, the second decks' outputs, PDK tt Liberty | `build/report/three_state.md` |
| liberty | `thread-pi liberty` | characterisation results, LVS results, Z capacitance results, PDK tt Liberty header | `build/lib/tt/*.lib`, `build/report/left_out.txt` |
| ceff | `thread-pi ceff`, ngspice | reduce result, net netlist and check-net result, the written library, PDK tt Liberty header, `tests/cases/ceff/loads.txt`, the drivers' capacitance views, `decks/ceff_lumped.sp`, `decks/ceff_charge.sp`, `signoff/pending` | `build/ceff/NET.json` |
| map | Yosys (`tcl/map.tcl`) | the written library, `tests/cases/map/adder.v` | `build/map/netlist.v`, `build/map/yosys.log` |
| map check | `thread-pi map-check` | the Yosys log, the mapped netlist, the written library, `signoff/pending` | `build/report/map.md` |
| signoff | `signoff run` | Liberty, capacitance views | `build/signoff/thread-pi-SET/report.json` |
| cell medians | `thread-pi cell-medians` | the capacitance and RC results of every cell, the device and plain results where they are run, PDK tt Liberty, report.json and `models/reference.tt.csv` (`make medians-signoff`) | `build/report/cell_medians.md` |
| figures | `thread-pi signoff-figures` | report.json, `models/reference.tt.csv`, `signoff/pending` | `build/report/signoff_figures.md` |

The check, fit, reduce and characterise steps run ngspice in rounds. The tool writes every deck that the cache lacks into `build/cache/KEY.sp`, where KEY is the SHA-256 of the deck text, and exits with status 3. The Makefile then runs those decks with `make -j`, one ngspice process per deck in its own folder under `build/run/decks/`, and the tool is called again. Sweep files that a deck writes with `wrdata` are kept beside its output as `KEY.NAME.wrdata`. ngspice can write a transient's stop time twice, the second value differing in the last printed digit, so the reader keeps the later of two samples at the last time and fails, naming the file and line, on any other time that repeats or goes back. A characterisation deck holds the tables of one arc and side state, both output edges of a combinational arc or one edge of a three-state arc, and loops over slews and loads with `foreach` and `alter` after loading the models once. The deck text carries the SHA-256 of every file it reads, through nested `.lib` and `.include` lines, and the ngspice version, so a change to a model file or netlist changes the key. A run that ngspice ends with an error is kept as `KEY.err`. Its arc is then left out and listed, or its cell fails the extraction check. An interrupted run leaves no entry.

## Extraction

Every cell of the statement of work, the clock buffers of four strengths and the mapping candidates are extracted, 15 cells in all, in CI as well as in `make cells=full`.

Magic 8.3's extresist adds every coupling capacitor to both of its nets' own capacitance, spreads that over the resistor network as capacitance to the substrate, and ext2spice then writes the coupling capacitors as well. Internal nets, which extresist renames, lost their capacitance altogether. inv_1 Y held 681.7 aF against 388.9 aF extracted, and clkbuf_8's internal net 1846 aF against 2456 aF. `tcl/extract.tcl` therefore gives extresist only each net's substrate capacitance to spread, adds each coupling capacitor once between the two nets' named nodes, and writes every capacitor again at full precision, because ext2spice prints 0.01 aF steps and anything under 1 aF as 0. The check step holds every net's capacitance in the netlist to Magic's .ext within 0.1%. A kit pin often carries several labels of its name, and ext2spice merged every network node named after a port, so the resistors between those labels were shorted (18.9 Ohm within inv_1 Y, five of 21 Ohm within ebufn_4 Z). The script now keeps the first label of each pin, in the order of the .mag file, as the port, renames the others `PIN.labelN` in a copy of the .mag that Magic extracts, and drops their `equiv` lines before ext2spice, so that each keeps its own node (inv_1 keeps 18.92 Ohm between its two Y labels). It fails on a resistor from a node to itself and on two nodes of one name at different points. Magic named the substrate of dfxtp_1 and sdfxtp_1 after a renamed VNB label and placed it nowhere, which crashed extresist, so such a node takes back its pin's name and the port's position. Once the labels stood apart, extresist's negative node capacitance (a sign slip in its tile areas, 202 aF on one fa_1 A label) no longer vanished into the port node, so a negative share is passed across the node's smallest resistor until no node is negative, and each net keeps its total. `build/report/extraction.md` gives the resistance from each port to each of its renamed labels. The test nets are drawn in pieces, so that each extracts as a chain or tree of sections rather than as one resistor.

| Check | Figure | Bound | Second figure |
| --- | --- | --- | --- |
| wiring capacitance | capacitors on the net, a coupling capacitor on both nets | equal to Magic's .ext within 0.1% | ngspice Im(Y)/w at 1 MHz on the first output: unpowered RC view minus the PDK netlist with the extracted diffusion geometry, every other net at 0 V, within 1% or 0.01 fF |
| wiring resistance | port to every device terminal joined (internal nets: drains and sources to gates), DC solve | none | ngspice DC run of the same resistors, within 0.1% |
| device terminals | each net's terminals as model, gate or channel or body, W and L | equal to the PDK netlist | none |
| drive-strength scaling | z' = R W and c' = C / W of X for clkbuf_1, _2, _4, _8 | within 25% of the median | the test-structure paper's worked case, 7.63 mOhm m over 300 um giving 25.4 Ohm |
| test nets | sections (resistors of the written netlist), driver to each load R, total C | sections at least as many as drawn, R and C within 5% of the hand figure | hand figure from the drawn geometry and the technology file |

extresist keeps a node inside a straight wire where a label stands, and at none of the changes of shape tried below, so net_long drawn as one wire came out as one 1374.18 Ohm resistor between two 63.6 fF capacitors, and a pi model of it would be the net itself. `layout/nets.tcl` therefore draws each test net in pieces and puts a label at every joint. A notch on one or both sides, a jog and a short stub at the joints were tried first, and extresist merged each of them into one resistor with the rest of the wire. A joint label takes an internal name such as `net_long.j12`, whose dot no pin name holds, and carries no port.

| Net | Route | Piece at most | Sections at least |
| --- | --- | ---: | ---: |
| net_short | 20 um of met1 | 5 um | 4 |
| net_branch | 200 um met2 trunk, 80 um branch 20 um from the driver, via1 to met1 pads at the pins | 20 um | 14 |
| net_long | 1500 um of met1, li1, mcon and met1 stack at each end | 50 um | 30 |

Magic joins every label of a net to it by an `equiv` line in the .ext, and ext2spice merges the nodes that such lines join. A 200 um met1 wire labelled every 50 um thus kept its four 44.6 Ohm sections in the .res.ext but was written as one 44.6434 Ohm resistor, a quarter of its resistance. The script drops the `equiv` lines of the joint labels before ext2spice runs and fails unless it finds one for every joint. The geometry file lists every piece and states the net's least number of sections, and `check-net` fails a net whose written netlist holds fewer resistors than that. Where two pieces of one layer and width meet, the hand calculation counts no fringe, so a wire drawn in pieces keeps the hand figures of the whole. Magic's full DRC passes on all three nets.

| Net | Sections (at least) | Load | R, Ohm | R by hand, Ohm | C, fF | C by hand, fF |
| --- | --- | --- | ---: | ---: | ---: | ---: |
| net_short | 4 (4) | load | 17.86 | 17.86 | 1.706 | 1.706 |
| net_branch | 14 (14) | load_trunk | 187.88 | 187.88 | 22.089 | 22.131 |
| net_branch | 14 (14) | load_branch | 98.60 | 98.59 | 22.089 | 22.131 |
| net_long | 30 (30) | load | 1374.20 | 1374.18 | 127.286 | 127.313 |

These figures come from `make check` on commit 36323e5 and agree with the .ci/run of 72d8917 (`reports/extraction.md`), which also gives the resistance from each port to its renamed labels. Every resistance is within 0.02% of its hand figure and every capacitance within 0.2%.

The report step fails when `signoff/pending` misses a failing cell, net or strength, or names one that passes.

## LVS

netgen compares each cell's device view with the cell in the PDK's CDL, `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/cdl/sky130_fd_sc_hd.cdl`. The setup file `tcl/netgen_setup.tcl` sources the PDK's sky130A netgen setup and equates the CDL's model names with Magic's.

| CDL model | Extracted model |
| --- | --- |
| nfet_01v8 | sky130_fd_pr__nfet_01v8 |
| special_nfet_01v8 | sky130_fd_pr__special_nfet_01v8 |
| pfet_01v8_hvt | sky130_fd_pr__pfet_01v8_hvt |
| special_pfet_01v8_hvt | sky130_fd_pr__special_pfet_01v8_hvt |

netgen reads a CDL M card as a device with named pins and Magic's X card as a black box with numbered pins, and it cannot equate two classes whose pins differ. `tcl/lvs.tcl` therefore declares every M model of the CDL as an empty four-pin subcircuit before it reads the CDL, and the setup gives those classes the PDK's rules for MOS devices: source and drain permute, parallel devices merge with W added and L critical, and W and L must agree within 1% (netgen's delta is the difference over the mean). A card with m=4 is read as four devices and merged again, so it matches four extracted fingers.

| Environment variable of `tcl/lvs.tcl` | Meaning |
| --- | --- |
| CELL | full cell name |
| DEVICES | device view written by `thread-pi prepare` |
| CDL | PDK CDL |
| SETUP | `tcl/netgen_setup.tcl` |
| LOG | netgen's comparison output |
| RESULT | first line `CELL pass` or `CELL fail`, then netgen's lines from its last subcircuit summary on |

A netlist that netgen reads with any line other than a placeholder for an undefined subcircuit or a property without a default fails, as do a missing input, a cell absent from either netlist and a final result that the script does not know. A mismatch is a result, not a failure of the script: `thread-pi lvs-report` prints netgen's lines for it and fails unless `signoff/pending` lists the cell as `flow:lvs:CELL`, and a listed cell that matches fails too. The liberty step leaves a cell whose LVS fails out of the library and lists it. A liberty step left with no cell to write fails, and removes the library of an earlier run. All 15 extracted cells match (`reports/lvs.md`).

## Small-signal fit

Each two-port is swept by ngspice's `ac` from 100 MHz to 40 GHz, 20 points a decade, in one session from `decks/two_port_ac.sp`: port 1 driven with port 2 held, then, after `alter` on the two sources' AC magnitudes, port 2 driven. The port voltages and currents are written with `wrdata`, which keeps nine significant digits, and read strictly: a header other than the expected nine columns, a short row, a word that is not a number or a frequency that does not rise fails the fit. Y is the port currents times the inverse of the port voltages, and Z is the inverse of Y, both with Eigen's complex matrices.

The fit takes the constant terms of equations (1) to (5) of the semianalytical BSIM3v3 extraction, section II-A. Each equation is multiplied through by (w^2 + B), with B shared by all five, which gives one linear system in twelve unknowns (Rd, Rg, Ls, Ld, Lg, a constant for each equation, Fg and B) solved by Eigen's column-pivoting QR. Frequencies enter as (w / 2 pi 1 GHz)^2, each equation's rows are divided by the RMS of its data and each column by its norm. Equation (5) has four unknowns of its own (Lg, its constant, Fg and B), so fewer than four frequencies fail, as does a system of rank below twelve. The result gives every element, the residual of each equation in its own form (RMS misfit over RMS data), and the condition number of the scaled system.

| Two-port | Port 1 | Port 2 | Bias |
| --- | --- | --- | --- |
| extrinsic network (`tests/cases/fit/extrinsic.sp`) | gate side | drain side | none, it is linear |
| CI cell | its input pin | its output pin | input at the switching point, output held at half the supply |
| test net | driver pin | the load of the largest DC resistance | none |

The switching point comes from a second copy of the cell in the same deck, whose DC transfer curve gives the input voltage at which the output crosses half the supply. Holding the output there draws the current that the result records (`held_output_current_a`).

The extrinsic network places Rg 80 Ohm, Rd 35 Ohm, Ls 53 pH, Ld 204 pH and Lg 205 pH around a linear core (Cgs 100 fF, Cgd 30 fF, Cds 20 fF, gm 20 mS, gds 2 mS), for which equations (1) to (5) hold exactly, and `thread-pi fit --kind network` fails unless every element is recovered within 1%. The expected values are read from the network's own cards. The fitted Rg and Rd of the cells and nets are reported beside their DC wiring resistance, with the difference and the residual, and no bound is set on either (`reports/lumped_fit.md`). A fit that fails on a cell or net is recorded in its result, and `lumped-report` fails unless `signoff/pending` lists it as `flow:fit:NAME`.

Equations (1) to (5) describe one transistor between series elements, so a two-port of another form fits them with a large residual (clkbuf_8's two stages 248%, net_branch 1112% and net_long 86% in the .ci/run of af8df99). A distributed line has no constant term in its Re(Z11 - Z12) that stands for its whole resistance. On net_long, 30 sections whose fitted pole sqrt(B) / 2 pi lies inside the sweep (4.05 GHz), Rg and Rd come out at 162.76 Ohm each against 1374.20 Ohm through the line. Where the poles lie above 40 GHz, as on net_short, the constant terms take the resistance, and Rg + Rd equals the DC figure (8.93 Ohm twice against 17.86 Ohm). inv_1 fits with a residual of 0.07%, and its Rg is 12.7% under the input's DC wiring resistance and its Rd 124% over the output's.

## Reduced nets

Each test net is reduced to the pi of the compact equivalent circuit model, section 2.6: c_near on the driver pin, r_pi, and c_far behind it. The first three driving-point admittance moments come from the net's RC graph, by a sparse LU of the conductance matrix of every node but the driver pin and the moment recursion, and the pi follows in closed form (c_far = y2^2 / y3, c_near = y1 - c_far, r_pi = -y3^2 / y2^3). Each load pin takes its transfer moments m1 and m2, with b1 = -m1 and b2 = m1^2 - m2. Where b2 > 0 and both roots of 1 + b1 s + b2 s^2 are real, the load gets those two poles. Otherwise it gets one pole at its Elmore delay, as on the branch of net_branch, which leaves the trunk 20 um from the driver.

The reduce step reads no Liberty but the PDK's header and index values, so it runs before characterisation. Its loads are the lumped capacitors of the case being proven, placed on every load pin before the moments are taken. The pi written in `build/reduce/NET.json` is that of the wire alone. The pi with the written library's load pins belongs to the later effective-capacitance step.

| Check | Figure | Bound | Second figure |
| --- | --- | --- | --- |
| summed capacitance | c_near + c_far of the wire alone | within 0.5 fF of the check step's extracted total | none |
| moments | y1, y2, y3 from the graph | within 1% of an ngspice AC sweep of the driving point with the load pins open, fitted by least squares to y1 s + ... + y6 s^6 over three decades up to a tenth of the pi's own pole | the AC sweep |
| pole response | each load's far end from the pi run's near end, computed exactly for a waveform linear between samples | within 0.5% or 0.1 ps of ngspice at the 20%, 50% and 80% thresholds | an ngspice deck of the same poles as buffered RC stages, at one point per net |
| unseen points | near-end delay and slew, and far-end delay and slew (20% to 80%) at every load | worst error at most 5% or 2 ps, whichever is larger | the driver's capacitance view into the full extracted net in ngspice |

The unseen points are drawn once by `make reduce-cases` with a fixed seed and committed as `tests/cases/reduce/cases.txt`: eight points a net and driver, log-uniform from 10 ps to 1.5 ns of input slew and from 0.5 fF to 50 fF on each load pin, each more than 2% from every slew and load index value of its driver in the PDK and from every point that three midpoint refinements of the characterisation can add. The reduce step checks the list again and fails on a point that lies on a grid. The drivers are clkbuf_8 and inv_1, each simulated as its capacitance view, the view whose tables the library holds, so that the ceff step compares its delay calculation with the same cell. One deck for each net, driver and output edge holds the driver into the full RC net and, in the same circuit, a second copy into the pi, and steps through the points with `alter` on the input, the pi and the load capacitors. Near-end figures come from ngspice for both. The far-end figures of the reduced model are the pi run's near-end waveform (`wrdata`) passed through each load's poles in C++, against the full net's own load pins.

| Net | c_near (fF) | r_pi (Ohm) | c_far (fF) | near-end delay | near-end slew | far-end delay | far-end slew |
| --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| net_short | 0.328 | 8.98 | 1.378 | +0.00% | +0.00% | -0.00% | +0.08% |
| net_branch | 3.667 | 64.70 | 18.422 | -0.00% | -0.00% | -0.01% | +0.18% |
| net_long | 20.020 | 652.61 | 107.266 | -0.78% | -1.42% | +0.26% | +0.28% |

The table gives the pi of the wire alone and the worst error of each class over both drivers, both edges and every point, from the 2-core .ci/run of 46ba735 (`reports/reduction.md`). net_long's far end takes two poles, and the branch of net_branch takes one (b2 = -0.144 ps^2). With c_near and c_far of net_long exchanged (the planted fault `pi_swap_net_long` in the `signoff run` of the same .ci/run), the same points give a far-end delay error of +18.62% and a near-end delay error of +39.44%, both with clkbuf_8 rising at 0.05859 ns into 35.75 fF.

The unseen points are an accuracy gate, whose key `flow:unseen:reduce` never stands in `signoff/pending`. `.ci/accuracy-guard`, which `.ci/run` calls after printing the list, fails on any row under `flow:unseen:` or `flow:paths:` and on signoff's `:reference` and `:arcs` items, whatever step adds them. A net that misses any check of the table is written without its model, and the reduce step fails unless `signoff/pending` lists it as `flow:reduce:NET` with its measured error; a listed net that holds every bound fails too. `thread-pi reduction-report` writes the pi, the load poles, the second figures, the worst error per net, driver and class and one histogram per class (near-end delay, near-end slew, far-end delay, far-end slew) to `build/report/reduction.md`, which CI prints. `reports/reduction.md` is the report of a clean CI run.

## Effective capacitance

The ceff step runs after the liberty step, because it reads the written library. It computes the pi that the SPEF step will write and the project's own delay calculation through it.

The pi with load pins puts each load pin's capacitance from the written library on its node and computes the moments, the pi and each load's poles again. `tests/cases/ceff/loads.txt` names the cell pin on every load pin of the test nets, as the timed path joins them. While a load cell is not in the written library, the net's pi with load pins stands open as `flow:ceff:NET:load_pins`.

The driver is a ramp from t0 to t0 + dt over the whole swing behind a resistance Rd. At a trial load C it is fitted to the written table of its cell at the point's input slew. The table gives the 50% crossing (the delay) and the 20% to 80% span (the transition times the slew derate). Rd is the span's slope over load divided by ln 4, the span that an RC exponential has per unit of RdC, taken as a centred difference over 0.1% of the load, and t0 and dt then meet the 50% crossing and the span exactly. Rd is a reading of the table, not a property of the model, so the step's accuracy is the one measured below, for clkbuf_8 and inv_1 only. The table's 20% and 80% crossings lie on a straight line through the 50% crossing, which a ramp through a resistor cannot follow, so the fit reports its equal residual at the two. Fitting Rd to the three crossings as well would drive it to zero, because only Rd = 0 gives a straight line.

Ceff makes the charge that the driver fitted at Ceff delivers into Ceff up to the pi's near-end 50% crossing equal to the charge that it delivers into the pi by the same time. The pi's near end runs behind c_near alone and ahead of c_near + c_far, so the two ends always bracket a root. A secant with the Illinois rule searches [c_near, c_near + c_far] for at most 20 steps and stops when a step moves Ceff by less than 0.1%; a search that does not settle fails with its last two iterates. The near-end figures are those of the fitted driver into the pi, from the closed-form response of its two modes, and the far-end figures are that waveform through each load's poles.

| Check | Figure | Bound | Against |
| --- | --- | --- | --- |
| unseen points | near-end delay and slew, far-end delay and slew at every load, at the reduce step's points and loads | worst error at most 5% or 2 ps, whichever is larger, per net and driver | the reduce step's ngspice runs of the driver's capacitance view into the full net |
| fitted driver | the fitted driver's 20%, 50% and 80% crossings into a lumped Ceff, at one point per net | within 1% | the driver's capacitance view into the same lumped Ceff in ngspice (`decks/ceff_lumped.sp`) |
| charge | the charge into the pi up to its near-end 50% crossing and that crossing's time, at the same point | within 1% | the fitted ramp and Rd into the pi in ngspice (`decks/ceff_charge.sp`) |

The unseen points are an accuracy gate like the reduce step's. A net and driver that miss are left out of the step's results and stand in `signoff/pending` as `flow:ceff:NET:DRIVER` with their measured error, and a second figure that misses stands as `flow:ceff:NET:second`. The step fails when the list and its open items differ. Beside the gated figures, the step reads the written table at Ceff and takes it as the near end, as a single-Ceff calculation would, and reports its error against the same ngspice runs. That figure gates nothing, because OpenSTA computes its own Ceff, and because one capacitor cannot carry the long tail of the near end on a resistive net.

| Net and driver | Ceff over c_near + c_far | near-end delay | near-end slew | far-end delay | far-end slew | table at Ceff, delay and slew |
| --- | ---: | ---: | ---: | ---: | ---: | ---: |
| net_short, clkbuf_8 | 0.98 to 1.00 | -0.90% | +1.27% | -0.89% | +1.28% | -0.92%, -1.47% |
| net_short, inv_1 | 0.99 to 1.00 | -1.43% | -0.88% | -1.42% | -0.88% | -1.46%, -0.93% |
| net_branch, clkbuf_8 | 0.88 to 0.97 | -1.01% | +1.96% | -1.00% | +2.00% | -1.62%, -9.94% |
| net_branch, inv_1 | 0.96 to 0.99 | -1.50% | +1.81% | -1.49% | +1.83% | -2.37%, -4.79% |
| net_long, clkbuf_8 | 0.34 to 0.52 | -5.08% | +25.65% | +1.52% | +15.10% | -10.39%, -58.55% |
| net_long, inv_1 | 0.69 to 0.88 | -3.55% | +8.86% | -1.33% | +11.08% | -15.89%, -33.49% |

The table gives the range of Ceff's share and the worst error of each class over both edges and eight points of each, from the 2-core .ci/run of 46ba735 (`reports/reduction.md`). The drivers' tables and the ngspice runs are both on the capacitance view. net_long misses with both drivers: the fitted ramp behind one resistance gives the pi's near end too slow a tail, so its slew comes out 9% (inv_1) to 26% (clkbuf_8) high, against 7% to 14% when the library and the runs were on the RC view. `build/report/reduction.md` gives every point, the fitted drivers, the histograms and the second figures. With the library on the capacitance view inv_1 is written again, so the ceff step fits both drivers, and net_long's two stand in `signoff/pending` as `flow:ceff:net_long:DRIVER` with their figures.

## Wiring shift

The written library is characterised on the capacitance view, so the resistance inside each cell is not in its tables. Every characterised cell is therefore run again at its written grid points, without centres or refinement, through the same decks and cache: on its RC view (`build/char/CELL.rc.json`), and where the parts below are run, on its device view (the extracted devices with their diffusion geometry, resistors shorted and capacitors dropped, the view netgen reads) and on the kit's plain SPICE netlist. `thread-pi wiring-shift` splits the distance from the plain netlist to the RC view into three parts at every grid point.

| Part | Figure | In percent of | What it holds |
| --- | --- | --- | --- |
| junction | device view less plain netlist | plain netlist | the drain and source junctions, which the plain netlist leaves out |
| capacitance | capacitance view less device view | device view | the wiring capacitance, which the written tables hold |
| resistance | RC view less capacitance view | capacitance view | the wiring resistance, which the written tables leave out |

Each part is summarised per arc class with its median in ps and in percent, and its largest value with its point. A share is taken only where the figure beneath it is positive. Before comparing, the tool holds the capacitance view's devices, and the device view's when it is given, to the RC view's (model, terminals by net and every parameter within 1e-6) and fails naming the cell and device where they differ. A device view result without the plain netlist's, or the reverse, fails naming the cell, and so does a missing, unparsed or other-grid result.

At the largest resistance part of each cell, in magnitude and the first of equals, each net's resistors are put back alone on the capacitance view. Every other net is merged as the capacitance view merges it, every capacitor is kept on the merged names, and a capacitor whose two nodes merge into one is dropped. The arc and output edge of that point are run again at that one point for each net and for the capacitance view itself, and a net's share is its figure less the capacitance view's. The shares of the supply nets (VPWR, VGND), of the signal nets and of the body nets (VPB, VNB) are summed apart and reported beside the whole resistance part.

CI runs the device view, the plain netlist and the per-net runs for inv_1 and clkbuf_8 only. The other cells of the CI sample get the resistance part alone, and the report says that their junction and capacitance parts were not run in CI. `make cells=full` runs every part of every cell, a missing part fails its report there, and `reports/wiring_shift.md` is written from it.

The table gives, per cell, the median of each part over the combinational delay entries (in percent of the figure it adds to), the largest resistance part over every delay and transition entry with its point, and at that point the sums of the shares of the supply nets and of the signal nets, from `make cells=full` of 8c12d9e (`reports/wiring_shift.md`, which also gives the transition classes, every net and the histograms).

| Cell | Delay: junction | Delay: capacitance | Delay: resistance | Largest resistance part | Supply nets | Signal nets |
| --- | ---: | ---: | ---: | --- | ---: | ---: |
| a2bb2oi_1 | +14.05 ps (+7.5%) | +14.01 ps (+7.7%) | +13.38 ps (+5.8%) | +256.17 ps (rise_transition, A1_N to Y, 651 ps, 69.6 fF) | +111.65 ps | +146.70 ps |
| mux2i_2 | +15.42 ps (+9.0%) | +12.15 ps (+6.9%) | +33.71 ps (+17.6%) | +418.55 ps (rise_transition, A1 to Y, 88 ps, 108.0 fF) | +104.25 ps | +318.51 ps |
| fa_1 | +27.36 ps (+6.8%) | +120.70 ps (+28.1%) | +21.61 ps (+4.9%) | +266.82 ps (rise_transition, A to SUM, 1500 ps, 155.7 fF) | +223.72 ps | +43.10 ps |
| ebufn_4 | +6.88 ps (+4.0%) | +24.73 ps (+14.3%) | +19.02 ps (+10.1%) | +345.91 ps (rise_transition, A to Z, 122 ps, 228.8 fF) | +165.15 ps | +184.16 ps |
| clkbuf_1 | +12.46 ps (+8.1%) | +22.17 ps (+13.7%) | +7.63 ps (+5.6%) | +141.55 ps (rise_transition, A to X, 1500 ps, 130.0 fF) | +102.20 ps | +39.51 ps |
| clkbuf_2 | +8.55 ps (+4.9%) | +20.59 ps (+11.7%) | +9.87 ps (+6.3%) | +310.59 ps (rise_transition, A to X, 122 ps, 281.1 fF) | +183.36 ps | +129.12 ps |
| clkbuf_4 | +6.41 ps (+3.5%) | +22.63 ps (+11.5%) | +13.12 ps (+6.4%) | +300.05 ps (rise_transition, A to X, 122 ps, 517.3 fF) | +219.09 ps | +82.10 ps |
| clkbuf_8 | +4.07 ps (+2.1%) | +19.83 ps (+10.7%) | +15.06 ps (+7.4%) | +332.08 ps (rise_transition, A to X, 122 ps, 909.1 fF) | +269.93 ps | +62.30 ps |
| inv_1 | +3.87 ps (+3.8%) | +3.49 ps (+3.4%) | +5.07 ps (+4.8%) | +134.10 ps (rise_transition, A to Y, 10 ps, 181.3 fF) | +107.00 ps | +27.18 ps |
| inv_2 | +1.67 ps (+1.6%) | +2.40 ps (+2.3%) | +5.54 ps (+5.3%) | +151.18 ps (rise_transition, A to Y, 10 ps, 331.4 fF) | +96.68 ps | +54.74 ps |
| inv_4 | +1.90 ps (+2.0%) | +3.18 ps (+3.4%) | +9.36 ps (+10.0%) | +255.00 ps (rise_transition, A to Y, 88 ps, 563.1 fF) | +192.26 ps | +63.10 ps |
| nand2_1 | +4.32 ps (+2.9%) | +4.96 ps (+3.5%) | +6.24 ps (+4.1%) | +125.55 ps (rise_transition, A to Y, 53 ps, 166.6 fF) | +95.64 ps | +29.98 ps |
| nand2_2 | +4.19 ps (+3.7%) | +4.94 ps (+4.9%) | +10.24 ps (+9.4%) | +232.95 ps (fall_transition, A to Y, 88 ps, 295.7 fF) | +133.65 ps | +98.25 ps |

The largest resistance part of every cell sits on an output transition at a heavy load, where the output current flows through the cell's own wiring, and VPWR carries most of it on the rising edge (inv_1 107.00 of 134.10 ps, clkbuf_8 269.51 of 332.08 ps). That resistance runs from the VPWR label to the device, while in a placed row the rail is fed along its whole length by its neighbours, so the supply part is an upper bound for a cell in a row. In a2bb2oi_1 the node between two stacked pull-ups carries more than VPWR (a_397_297 133.12 ps of 256.17 ps), and in ebufn_4 nearly as much (a_320_309 139.84 ps beside VPWR's 164.70 ps of 345.91 ps). fa_1's wiring capacitance is its largest part (+28.1% median on delay), because its internal nets are long. The body nets (VPB, VNB) carry under 1 ps in every cell. On inv_1 cell_rise at 10 ps and 0.5 fF the four netlists give 17.22, 21.29, 24.90 and 26.89 ps, and a hand-written deck of the four (`tests/cases/second/inv_1_four_views.sp`) gives the same figures within 0.01 ps.

## Characterisation

The grid starts from the PDK's own slew and load indices. The load index of an output pin that carries its own capacitance (ebufn_4 Z) is the net's total capacitance, the pin's own included, because OpenSTA looks a table up at that total, so the index is the PDK's moved to start at the pin's written capacitance plus the PDK's smallest load of 0.5 fF, and each deck places the index less the pin's capacitance on the output. Every grid cell's centre is simulated too, and a slew and load midpoint are added where bilinear interpolation misses the centre by more than 2.5% or 1 ps, whichever is larger. This leaves half of the specification's 5% or 2 ps for the difference between the project's decks and those of `signoff`. After three refinements an arc that still misses is left out of the library and listed.

Each arc is run in every side state that lets its input switch the output, found from the output pin's function with the other inputs held at a rail (`vside_` sources in `decks/delay.sp`). A combinational arc runs both output edges of a side state in one deck, since they share the circuit and differ only in the input ramp, which `alter @vin[pwl]` sets for each slew, and in the measurements. This halves the model loads of the delay decks. Each edge's block opens with an `echo` of `edge rise` or `edge fall`, and the output is cut at these lines before each block's result lines go through the strict parser. A marker that is missing, repeated, out of order or unknown, or a result line before the first marker, fails the whole deck and leaves its arc out, naming the deck and the edge. A deck holds only the edges that still lack points, and the probe run of the wiring shift keeps one output edge, so its decks hold one edge. The three-state enable and disable arcs keep one deck for each side state and output edge, because their templates take fields of one edge (the rail the output starts from, the level Z is held at, the pull switch). In a run of `make cells=ci` for inv_1 and nand2_2 they took 3 and 5 decks, one for each arc and round, against 6 and 10 on 09c583c, and every table came out the same to the last digit. The kit splits a non-unate arc into two timing groups of opposite sense, and the project writes one arc with `timing_sense : "non_unate"`, taking its sense from the function rather than from the kit.

| Cell | Arcs | Side states an arc | Sense |
| --- | --- | --- | --- |
| a2bb2oi_1 | A1_N, A2_N to Y | 3 | positive_unate |
| a2bb2oi_1 | B1, B2 to Y | 3 | negative_unate |
| mux2i_2 | A0, A1 to Y | 2 | negative_unate |
| mux2i_2 | S to Y | 2 (A0 and A1 apart, one of each sense) | non_unate |
| fa_1 | A, B, CIN to COUT | 2 | positive_unate |
| fa_1 | A, B, CIN to SUM | 4 | non_unate |
| inv, nand2, clkbuf | every input | 1 | as the function |
| ebufn_4 | A to Z | 1 (TE_B low) | positive_unate |
| ebufn_4 | TE_B to Z three_state_enable | 1 an output edge (A at the level Z goes to) | negative_unate |
| ebufn_4 | TE_B to Z three_state_disable | 1 an output edge (A at the level Z leaves) | positive_unate |

The written tables are when-less, so at each point the delay is the greatest over the side states of that output edge, and the transition is the greatest transition over the same states, taken apart from the delay. The side state that is slowest can change along a table, and its own transition jumps where it does. On mux2i_2 S to Y rising, the two states swap at a slew of about 0.31 ns while their transitions differ by 31 ps, so a table of the slowest state's transitions missed its centre by 8.7% after three refinements and was left out. Every side state's own tables are kept in `build/char/CELL.json`. Input capacitance is the larger charge over swing of the side states at the first grid point, per input edge. The wiring shift puts each net's resistors back for the one arc and output edge of the largest resistance part (a probe run), so a cell of many arcs and nets costs one deck a side state and net, and one more for the capacitance view at that point.

ebufn_4's three-state arcs run from their own deck templates. The enable deck (`decks/three_state_enable.sp`) holds Z at the far rail through a switch (1 Ohm on, 1 TOhm off) while TE_B disables the output, and lets go 10 ps before the input edge starts, so that only the load sits on Z during the edge. Each point fails, naming the cell, arc and point, if Z does not start within 1% of the swing of the far rail or if the switch carries more than 1 nA from the edge to the end of the run. The enable tables are refined like any other. A disabled Z floats, so no voltage on it times the disable edge without a pull element and a dependence on the load. The disable deck (`decks/three_state_disable.sp`) therefore holds Z with an ideal source a tenth of the swing from the rail that A drives it to, and times the edge by the summed channel current of the devices whose drain or source lies on Z's net. The characterise step finds those devices in the netlist that the deck includes, by the net of each node, so the same code serves the capacitance, RC and device views and the PDK's plain netlist. Each device is an X card of a model subcircuit that holds one M card named after the model, so its channel current is the vector `@m.xdut.CARD.mMODEL[id]`, saved before the runs. ngspice gives that current the same sign whichever of drain and source is the higher, so each device's current takes the sign of its far terminal's voltage over its terminal on Z, and the sum is the current from the devices into Z. The delay runs from TE_B's 50% crossing to the last time that sum crosses a tenth of its value before the edge, which is the output devices turning off. The current through the holding source is not used, because wiring capacitance joins Z to nodes that swing on this edge and that current carries their coupling. On a capacitance view at 10 ps it put the disable fall at 21.09 ps against 26.26 ps by the devices, as the design review found (Review of the capacitance view as the library view, LV-4). Before the edge the sum must flow toward the rail that A drives Z to. The run goes on 1 ns past the input ramp, and a sum that is still over a tenth there fails the point. A device whose current vector ngspice lacks fails the point, and a pin with no device on it fails the cell, naming cell and pin. The disable delay does not see the load, so it is run once a slew, refined along the slew alone, and written flat across Z's load index, with both transitions a scalar zero as the PDK writes them. Its rise is Z leaving 0 for high impedance, as Liberty and OpenSTA take a three_state_disable arc. On the capacitance view the output devices of the falling edge (1 to Z) turn off before a slow TE_B edge reaches its 50% point, so that edge's delay is negative at the slowest slews (-18.82 ps at 1.1206 ns and -22.43 ps at 1.2134 ns in the disable check of `make cells=full` of 8c12d9e), as some of the PDK's own disable entries are.

`signoff` does not simulate three_state_disable, so `thread-pi disable-check` holds the written disable tables to direct runs of the same definition at eight slews that the characterisation never ran, drawn once with a fixed seed (`make disable-slews`, `tests/cases/three_state/disable_slews.txt`). The bound is 5% of the direct figure or 2 ps, whichever is larger. A miss leaves the cell out of the library, listed with its worst point, and fails CI through `ThreeStateFlow.DisableCheckHoldsAtEveryUnseenSlew`. A slew of the list that the characterisation did run fails too, because it is then not unseen. Two hand-written decks give second figures: `tests/cases/three_state/enable_no_pull.sp` runs the enable edge at 10 ps and the first load of Z's index (0.5 fF on Z) with no pull element, Z starting at 0 V by an initial condition, and `tests/cases/three_state/disable_point.sp` times one disable point by the devices' current with its own measurements (the eight devices on Z named and signed by kind, a mean current before the edge). `tests/cases/three_state/disable_holding_source.sp` times the same point by the holding source's current, and `ThreeStateFlow.CouplingToTheOutputMovesOnlyTheHoldingSource` runs it and the characterise step's deck on the cell's view and on a copy with 1 fF from TE_B to Z. The step's delay must move by under 1 ps and the holding source's by more. On the RC view the step gave 59.04 ps on both netlists and the holding source 49.15 ps and 102.20 ps, and on a capacitance view made by shorting the RC view's resistors 30.74 ps on both and 24.19 ps and 102.17 ps. `thread-pi three-state-report` writes `build/report/three_state.md` with each arc's medians against the PDK, the disable check, the driver-off capacitance, the second figures and the error histograms of each class against the PDK.

| Figure | Run | Written | Second run | Bound |
| --- | --- | ---: | ---: | --- |
| enable cell_rise at 10 ps and 9.571 fF (0.5 fF on Z), no pull element | `make cells=full` of 8c12d9e | 46.80 ps | 46.80 ps | 1% |
| enable rise_transition, same run | `make cells=full` of 8c12d9e | 33.57 ps | 33.57 ps | 1% |
| disable cell_fall at 0.1225 ns, hand-written deck | `make cells=full` of 8c12d9e | 30.74 ps | 30.92 ps | 1% or 0.5 ps |
| disable check, nearest its bound of 16 points (1 to Z at 0.0287 ns) | `make cells=full` of 8c12d9e | 29.61 ps | 29.03 ps | 2.00 ps |

The capacitance of ebufn_4's Z with the driver off (TE_B high) is measured by `thread-pi z-capacitance`, with one deck from `decks/z_capacitance.sp` for each level of A. An ideal source drives Z through one full cycle, which is discarded because the first swing after the operating point reads high (9.75 fF against 9.1 fF in the design review, NR-m3), and then through a rising and a falling edge, each a 100 ps ramp and a 3 ns flat. An edge's capacitance is the integral of the source current over its ramp and flat, divided by the swing, and the figure written is the largest over both levels of A and both edges. The same deck sweeps the bias of Z from 0 V to the supply in 37 points and runs an AC analysis at each, at 1/(2 pi T) with T the 3 ns flat (53.05 MHz), so that the sweep sees the same inner nodes settle as the edges do. The small-signal capacitance is integrated over the sweep by trapezoids and divided by the swing, and it must agree with the written figure within 2% for the same level of A. A single bias cannot stand in for the sweep, because the capacitance moves from about 4 to 15 fF across the swing. A miss is written into the result with `within` false and the command still succeeds, while a missing, garbled or repeated result line fails naming its deck.

| A (`make cells=full` of 8c12d9e) | Rising edge | Falling edge | Sweep, integrated |
| --- | --- | --- | --- |
| 0 | 8.307 fF | 8.298 fF | 8.299 fF |
| 1 | 9.059 fF | 9.071 fF | 9.239 fF |

The written figure is A high on the falling edge, 1.82% below its sweep, which leaves little margin to the 2% bound. The sweep's figure depends on the frequency (with A high it fell from 9.55 fF at 1 MHz to 8.69 fF at 1 GHz in a probe run before the step was built), which is why the frequency is tied to the flat. The liberty step writes the figure as Z's `capacitance`, and leaves the cell out and lists it when the check misses. A transient step of 1 ps is used, because a coarser step moves the two edges' charges apart.

## Cell medians and mapping cells

`thread-pi cell-medians` compares every written table entry of each cell with the PDK's tt table interpolated at the same point, as 100 (own / kit - 1) %, and takes the median of the magnitudes, the signed median and the signed medians per class and edge (delay rise and fall, transition rise and fall, the three-state enable and disable edges) on each view that was run: the capacitance view (the written library, refined), and at its written grid the RC view, the device view and the plain netlist. Results are matched to cells by the cell name they hold, because CI runs the device view and the plain netlist for inv_1 and clkbuf_8 only, and a view that was not run is printed as such. Where the PDK splits a non-unate arc into two groups, the greater of the two is taken table by table, as the written tables take the worst side state. The library median is signoff's reference check, the specification's 10% for extracted netlists. While it holds, no cell leaves for its own median. When it misses, cells leave the library one at a time, furthest first on the capacitance view, until it holds, and each stands in `signoff/pending` with its medians. The CI sample and the full set are held apart, each under its own signoff name.

| Cell | Capacitance view | RC view | Device view | Plain netlist |
| --- | ---: | ---: | ---: | ---: |
| a2bb2oi_1 | 6.0% | 16.9% | 4.3% | 7.9% |
| mux2i_2 | 8.2% | 12.7% | 13.3% | 19.2% |
| fa_1 | 8.8% | 18.5% | 13.3% | 19.4% |
| ebufn_4 | 18.1% | 10.7% | 24.9% | 27.8% |
| clkbuf_1 | 10.1% | 16.7% | 7.4% | 13.0% |
| clkbuf_2 | 2.9% | 10.2% | 9.8% | 13.4% |
| clkbuf_4 | 5.2% | 10.2% | 11.1% | 15.0% |
| clkbuf_8 | 4.8% | 6.1% | 14.8% | 18.1% |
| inv_1 | 10.0% | 12.6% | 8.7% | 11.1% |
| inv_2 | 7.1% | 10.5% | 4.6% | 5.5% |
| inv_4 | 3.2% | 10.8% | 3.9% | 5.6% |
| nand2_1 | 9.1% | 13.7% | 5.4% | 6.7% |
| nand2_2 | 4.4% | 13.1% | 4.6% | 6.1% |

The figures are from `make cells=full` of 8c12d9e (`reports/cell_medians.md`). The library of all thirteen cells holds a median of 6.6% over 12604 entries on the capacitance view by this count (6.55% in signoff's reference check of the same run, `reports/signoff_full.md`), so every cell is written, and the CI sample's six cells hold 6.1%. On the RC view the twelve cells of the earlier full set gave 13.42% in signoff (`make cells=full` of 05ce6c7), and no library of them that held a logic gate came within 10% (design review CM-1). ebufn_4 is the furthest cell at 18.1%, fast against the PDK (signed median -18.1%, and -28.8% on its rising transitions). Its tables and the PDK's are compared at the same total capacitance on Z, as signoff's reference check compares them, and its written Z capacitance of 9.071 fF is 3.87 fF above the 5.204 fF that the PDK writes, so at every index value the written tables hold 3.87 fF less load outside the cell than the PDK's. The device view and the plain netlist carry the same capacitor on Z at each point and less capacitance of their own, so they lie further below the PDK (24.9% and 27.8%). Its count leaves out the three_state_disable tables, as signoff's reference check does, because the PDK times that arc by another definition. clkbuf_8's device view is 14.8% off, fast, and its capacitance view 4.8%, because its internal net carries 2 fF of wiring that the PDK's table holds. inv_1's rising delay stays slow against the PDK on every view, its plain netlist included (signed median +20.7% on the plain netlist, +22.6% on the device view, +26.9% on the capacitance view and +33.0% on the RC view), which is the PDK's table against its own models, and no view removes it.

The mapping inverter and NAND2 are chosen by putting each candidate in the CI sample and holding the sample to the library median. The candidate chosen stays both in that library and in the full set's, with the least median of the sample's library. On the capacitance view every candidate stays in both, and the rule chooses inv_4 (the sample at 5.0% with it, against 5.9% with inv_2 and 6.0% with inv_1) and nand2_2 (6.1%, against 8.0% with nand2_1). The CI sample keeps inv_1 and inv_2, as it was fixed before: inv_1 is the reduce step's weak driver and the case of the flow tests, and abc maps the adder onto inv_1 and nand2_2 of the CI library. Changing the sample's inverter to inv_4 is left to a commit that states the measured reason and its cost in CI time.

## Mapping

`tcl/map.tcl` reads the written library with `read_liberty -lib`, synthesises the 4-bit ripple adder with carry in and out of `tests/cases/map/adder.v` (module `ripple_adder`) with `synth`, maps it with `abc -liberty` onto the same library, and prints the cell count and area of each cell type with `stat -liberty`. The netlist is written with `write_verilog -noattr -noexpr`, so that a cell which abc left unmapped appears as an instance of its internal type rather than as an expression. The counter register joins the design once dfxtp_1 is written, together with `dfflibmap` (`flow:map:flip_flop`).

`thread-pi map-check` misses, naming the file and line, on any log line that starts with `Warning`, `ERROR`, `Error` or `ABC: Error`, on an instance or a counted cell type that is not a cell of the written library, on a count of one cell type or of all cells that differs between `stat` and the netlist, and on a design mapped to no cells. A miss must stand in `signoff/pending` as `flow:map:yosys` with its reason, and the row must go once the map passes. A missing, empty or garbled log, stat section or netlist, a log that ends before Yosys's `End of script.` line, and a netlist of another module than the one `stat` counted are never misses and always fail. A Yosys run that ends in an error keeps its log and leaves no netlist, so that map-check judges it like any other miss. abc's own warnings begin with `ABC: Warning:` and do not count, because every combinational design draws "The network is combinational". Only the stat section of the script's own `stat` step is read, not the statistics that `synth` prints as one of its substeps.

| Library | Cells in the mapped netlist |
| --- | --- |
| the written CI library of 05ce6c7 (clkbuf_8, a2bb2oi_1, inv_1, nand2_2) | 20 inv_1, 28 nand2_2 |
| the written CI library of a trial run with nand2_2's left-out row taken from the list (clkbuf_8, inv_2, nand2_2) | 20 inv_2, 28 nand2_2 |
| the written CI library on the RC view (clkbuf_8, inv_2) | none, abc stops with "Library with only 2 cell classes cannot be used." |
| the written CI library on the capacitance view (clkbuf_8, a2bb2oi_1, ebufn_4, inv_1, inv_2, nand2_2), the 2-core .ci/run of 46ba735 | 20 inv_1, 28 nand2_2 (`reports/map.md`) |
| the kit's tt library with every cell but clkbuf_8, a2bb2oi_1, inv_1 and nand2_2 passed to abc as `-dont_use` | 20 inv_1, 28 nand2_2 |
| the kit's tt library, whole | 4 maj3_1, 8 xnor2_1 |

abc builds the adder from the inverter and the NAND2 alone and leaves a2bb2oi_1, ebufn_4, inv_2 and clkbuf_8 unused. With the library on the capacitance view every cell of the CI sample is written, so the map of the CI library passes and `flow:map:yosys` has left `signoff/pending`.

Yosys 0.69 keeps abc's conversion of a Liberty file in a cache folder under TMPDIR, found again by the file's path and trusted while it is no older than the file to the second. A library written again within a second of an earlier map would be read stale, so the Makefile gives every Yosys run an empty TMPDIR under `build/run/map`.

## Tests

| Suite | Kind | What it holds |
| --- | --- | --- |
| `Netlist*` | unit | SPICE reading, port order against the PDK netlist, the device view, the capacitance view (two labels of one port, a chain of resistors into a device terminal, a net with no port, a coupling capacitor kept and one within a net dropped and reported, a garbled resistor card) |
| `Extract*` | unit | resistance solve, net figures, terminal sets, geometry copy, canonical capacitor order, drive-strength scaling, technology and geometry readers (poly's capacitance reached through an alias on the active plane, the sections line), hand figures of a wire in pieces, section counts against the drawing, Magic's .ext, open items |
| `ExtractLibraryView*` | unit | the library view against the RC and device views: a lost capacitor, a kept resistor, a device of another width, a missing or added device, a net 0.011 fF and 0.009 fF off in both signs, the largest difference in both orders, a capacitor within one net dropped and listed, a missing view and an unparsable resistor card |
| `Lvs*` | unit | netgen result reader, device counts, mismatch summary, garbled results |
| `LvsFlow*` | flow | netgen on `tests/cases/lvs/`: a W just over and just under 1%, a missing CDL or netgen, a garbled device view and an unknown cell fail by name, the report against the open items, and a library left with no cell |
| `Fit*` | unit | wrdata reader and its garbled inputs, the Y and Z conversion, recovery of the extrinsic network from its exact Z, also with a source resistance that Rg and Rd must not take, Rg + Rd of net_short's resistor between two capacitors within 1%, too few frequencies, a rank-deficient sweep, the 1% recovery bound |
| `FitFlow*` | flow | Z of a series resistor and shunt capacitor from a hand-written ngspice deck against the hand formula |
| `ExtractFlow*` | flow | two extractions give equal RC views, a missing layout, magic or ngspice and a garbled netlist fail by name, `check-net` passes a net of exactly its sections and fails one of a section fewer, and the three drawn nets hold their sections and their hand figures of R and C within 5% |
| `Spice*` | unit | cache key through nested includes, loop rule, strict result parser on real ngspice output, the `wrdata` reader on a repeated stop time, a time repeated before the last row and a time that goes back (`tests/cases/spice/`) |
| `Liberty*` | unit | PDK header and cell reader with a scalar table, bilinear interpolation, refinement, writer with a three-state pin and scalar zero transitions, function strings, open-items rows and the rows of one cell set |
| `SideStates*`, `ArcPlans*` | unit | side states of a2bb2oi_1, mux2i_2 and fa_1's functions, each named and none that holds the output, senses, both edges of a non-unate arc, the slowest in both orders, the kit's split arc as one, and a missing or garbled function, a side pin that is no input, an arc type not built and the made-up cell nokit failing by name |
| `SideStateFlow*` | flow | the CI sample's a2bb2oi_1: four arcs of three side states each and their senses, and every written entry the greatest of its side states' delays and transitions, with some entries taking them from different states |
| `CellMedians*` | unit | the error against a kit table off the grid in both axes and in the last interval, the greater group of a split arc in both orders, a negative and a zero kit figure, the leave-out rule just past the bound, the mapping choice in both orders, a candidate that leaves the sample's or the full library, and the report |
| `Deck*`, `DisableDeck*` | unit | template fields and the input edge, the disable deck of a cut-down ebufn_4 with one drain and one source on Z's net (its saved vectors, the signed sum and every measurement on it), a pin with no device, and a missing, garbled or wrongly signed device current failing the point |
| `DeckGroup*` | unit | the delay deck of both edges of a cut-down nand2_1's side state against its full text, each block's figures stored on its own edge, a missing marker, a garbled line in the second block, a line moved across a marker and a failure before the first marker each failing the whole deck by deck and edge, the output cut with its lines kept, a repeated, out-of-order or unknown marker and a result line before the first, the grouping by side state with an edge that lacks no point, the enable and disable edges one deck each on a cut-down ebufn_4, the probe's one-edge deck, and a cut-down inv_1 taking one deck a round through its refinements |
| `PinLoad*` | unit | the load index of a three-state output moved to start at the pin's capacitance plus 0.5 fF with the PDK's spacing, and the PDK's own with no capacitance, a cut-down ebufn_4's deck holding the index less the pin's capacitance and each point stored under the index, a result line under the index load failing, a load just above the pin's capacitance running and one equal to it failing, a three-state output without its capacitance, a capacitance on an input or an ordinary output and one of zero, below zero or not a number failing, and a fixed grid given another capacitance failing |
| `SignoffFigures*` | unit | grid-point difference and histograms, an item that a `tool:` row of `signoff/pending` holds (its pattern's `*` running over slashes, rows of every cell set and of the report's own) kept but not held, whether signoff passed it or not, named apart and left out of the histograms and of the nearest item in both orders, an item outside the row still held, rows of another check, cell set or reason left aside, and a row without a reason, a missing list and a report without a name failing |
| `Reduce*` | unit | moments and pi of networks worked by hand, transfer moments against the Elmore delay, the pole choice on a near-driver branch, on a net_long-like ladder and with the roots just either side of real, the response through one, two and a double pole against closed forms, the series fit and an admittance that is zero at every sample, a waveform that starts at the crossing level, the bound just inside and past 5% and 2 ps, the worst figure in both orders, the 1000-section ladder against C/6, 5C/6 and 12R/25 within 0.5%, networks that fail by name, the case list and its draw, the open-items rule, the proof, admittance and pole decks rendered from their templates against the expected text, the moment, pole and proof checks just within and just past their bounds, the driver's refined grid and a case just either side of 2% from it |
| `CeffReport*` | unit | the ceff sections of the reduction report from hand-made results of a figured net with a driver not in the library and a net left out: each section's rows, the worst row in both orders of its points, a histogram's counts beyond 15%, and a result lacking a section failing by net and section |
| `ReduceFlow*` | flow | no Liberty step among the reduce step's prerequisites, the committed case list equal to a fresh draw, seven points of a driver, a point on a grid, a case of a driver the step is not given, a garbled netlist, a floating node, a net without its driver pin, a missing check result and a missing ngspice fail by name, a listed net that holds fails, the pole choice on the drawn nets, every net proven at eight points of each driver and edge, net_long proven at a point whose transient ends with its stop time written twice |
| `LibraryViewFlow*` | flow | the SHA-256 of the library view in the decks of the characterisation, the disable check, the Z capacitance, the reduce step's proof, the ceff step's second figures and the hand-written three-state decks, and the RC view in its own grid runs |
| `AfterSignoff*` | flow | run by `make test-after-signoff` after `signoff run`: every netlist that signoff's decks include is the library view of its cell, with the SHA-256 of the characterised one, and every written cell is simulated |
| `AccuracyGuard*` | flow | `.ci/accuracy-guard` on today's list, on copies with a made-up row under `flow:unseen:`, `flow:paths:`, `:reference` and `:arcs` (each fails), on the one `tool:` row of ebufn_4's arcs items (which passes) and on that key with another reason, another cell, one item or another cell set, and the row twice (each fails), on rows of other checks, and on a missing list |
| `CompilerCache*` | flow | the swap fault's tool built in a copy of the tree at another path under another LANG, with one compiler-cache miss (the patched file) and a hit for every other file |
| `CeffDriver*`, `CeffSolve*` | unit | the ramp into a lumped load against its closed form, the ramp into a pi against small steps of RK4 and in its limits of a vanishing and a huge resistance, the table's crossings, the thresholds of both edges, a known ramp recovered from its own crossings, the residual of a straight-line table, a span just over and just under RdC ln 4, crossings out of order or never reaching 80%, Ceff at c_near + c_far and at c_near in the two limits, the secant on a 30-section line at 1.2 kOhm and a 37 ps ramp, its six steps and each of their iterates on that line, and the step limit just reached and just not |
| `CeffLoads*`, `CeffTables*`, `CeffCalculate*`, `CeffListing*`, `CeffStep*` | unit | the load-pin list and its garbled forms, the fit off the grid in both axes and on a grid value of a table whose corners all differ, each figure matched to its ngspice figure by pin and kind, the open items against the list, a driver or load cell absent from the written library, a missing library and garbled inputs, a net the reduce step left out |
| `CeffDeckFlow*` | flow | the charge deck against the closed-form pi response on both edges, within 0.1%, and the lumped deck of inv_1 |
| `CeffFlow*` | flow | the ceff step after the liberty step, every written driver within the bound at eight points of each edge and every missing one listed, the secant settled inside its bracket at all 96 points, net_long's shielding against net_short's, the charge into the pi against ngspice, a missing library |
| `SecondSimulation*` | flow | hand-written ngspice decks in `tests/cases/second/` against the written tables and pin capacitance, and inv_1's four netlists at 10 ps and 0.5 fF against the four characterisations within 0.5 ps and the three parts within 1 ps |
| `WiringShift*`, `WiringShiftResult*`, `WiringShiftReport*` | unit | the junction, capacitance and resistance parts on small tables with known values, the resistance part alone, a device result without the plain one and the reverse, the largest of each part picked in both orders and by size, a figure at or below zero without a share, garbled, missing and other-grid results naming the cell, a net's share by hand, the supply, signal and body sums in both orders, the report with and without the device and plain parts, in CI and in a full run |
| `ViewsNet*`, `ViewsRestore*`, `ViewsSameDevices*` | unit | a node's net, the capacitance view with one net's resistors put back on a hand-written pair of nets and on inv_1 (every capacitor kept, one whose nodes merge dropped), the device check against a changed W, a missing device, a terminal on another net and a card that the view may not hold |
| `Mapping*` | unit | the map check on a hand-written Yosys log, netlist and library: a clean run and its report with and without stat's area column, Warning, ERROR, Error and ABC: Error lines named by line, an instance and a counted type outside the library, a count one more in stat and one more in the netlist, stat's total one more and one less than its rows, missing, empty and garbled logs, stat tables and netlists (each named by line), an escaped internal cell, a netlist without a module, a name or an endmodule, a second module or stat section, a row after the cell types, a log that stops early, no cells, every miss held against a list with and without the map's row, the report of a listed miss, plain errors that no row can hold, and a listed map that passes |
| `MapFlow*` | flow | Yosys on the PATH, the map step after the liberty step, `tcl/map.tcl` without its library, the real map outputs through the checker against `signoff/pending` (counts taken from the netlist apart from the checker when the map passes, the map's row when it misses), and a planted Warning line in the real log against the list without the map's row |
| `ShiftFlow*` | flow | a device view and a capacitance view with another W, a missing plain result, a device result without the plain one and the reverse, a missing plain netlist, garbled results and an RC result on another grid or an RC or plain result with another capacitance of its pin fail naming inv_1; inv_1 without the device view and the plain netlist runs the resistance part alone and no deck; every net of inv_1 with resistors carries its share, its restored view holds its own resistors alone, and the group sums add up |
| `ZCapacitance*` | unit | the largest charge over swing picked over levels and over edges in both orders and the first of equals, a sweep of 18 points failing and of 19 passing, a sweep that misses either end, a bias that repeats or goes back, a capacitance of zero or below, the trapezoids against a hand sum on uneven steps, the 2% bound just inside and just past on both sides, a missing, garbled, repeated, stray or wrongly signed result line naming its deck, and ebufn_4's two decks rendered from `decks/z_capacitance.sp` against their full text |
| `ThreeStatePlans*` | unit | the data arc of a three-state output run enabled (TE_B low, or EN high for an active-high enable), the enable edge falling on TE_B with A at the level Z goes to, the disable rise as Z leaving 0, enable and disable of one pin as two arcs, and a three-state arc without `three_state`, a related pin outside it and an expression that never enables, each failing by name |
| `ThreeStatePoint*` | unit | an enabled output 0.0179 V and 0.0181 V from the far rail, one that never left its rail, a pull element at 0.99 nA and at 1.01 nA and one left on, the whole message of a pull current over its limit with either element the larger, a disabled current just under and just over a tenth in both signs, one too small to time, one against its rail on either edge, and the failing point of an ngspice output |
| `ThreeStateDevices*` | unit | the devices on a pin's net by drain and by source with a gate and a channel of the net to itself left out, their vectors and signed sum, and a pin with no device, a card of another kind and an X card of three nodes, each failing by name |
| `DisableSlews*`, `DisablePoints*`, `DisableCheck*` | unit | the seeded draw off the grid, a draw that cannot leave it, the slew list and its garbled lines, the 5% and 2 ps bound just inside and just past on both sides, the worst point over its bound in both orders, the result's garbled forms, a missing result or list, and a listed slew on the grid or a centre |
| `OutputCapacitance*` | unit | the driver-off capacitance written on a three-state pin, a missed check leaving the cell out with its error, a cell without a three-state pin untouched, and a missing result, another pin, no verdict, a text figure, a zero figure, a verdict that its figures contradict and another cell, each failing, and every arc of the pin characterised with the written capacitance in its load index to a part in 1e9 (just inside and just past on both sides, a missed check included), an arc of the pin without that figure or with a text, and an ordinary output's arc with a capacitance, each failing |
| `WrittenGrid*`, `ThreeStateReport*` | unit | enable and disable of one pin as two grids, the pin's capacitance carried with the grid and a result without it or with a text failing, the second figures naming the first load and the capacitor on Z, and a result without that capacitance failing, a scalar transition accepted on a disable arc alone, an arc twice, a transition on another index, and the second figure of a hand deck's output, missing or garbled |
| `ThreeStateFlow*` | flow | ebufn_4 as CI characterises it: three arcs with their senses and none left out, the data arc enabled, disable tables flat in load with scalar zero transitions, the enable point against the run with no pull and one disable point against the hand deck, 1 fF from TE_B to Z moving the step's disable delay by under 1 ps and the holding source's by more, a device on Z with no channel current failing the point, the disable check at every listed slew, and ebufn_4 written alone and read by OpenSTA (with its enable and disable arcs as OpenSTA lists them) and Yosys with no warning |
| `Dcalc*` | unit | OpenSTA's `report_dcalc` text of ebufn_4 read into its arcs, each figure picked by arc and edge, a missing arc or edge, a garbled number and an arc without its figures failing by name, the bound just inside and just past 5% and 2 ps, and the misses in their order with their error |
| `ThreeStateSta*` | flow | OpenSTA's `report_dcalc` of ebufn_4's A to Z and enable arcs on the written library against ngspice of the capacitance view at two slews and two loads off the grid, both edges, delay and transition, within 5% or 2 ps, with any Warning or Error line of OpenSTA or ngspice, a missing point and a slew looked up elsewhere failing |
| `ZCapacitanceFlow*` | flow | ebufn_4's Z result: both levels of A and both edges, at least 19 sweep points a level from 0 V to the supply, the written figure the largest of the four, and the check against its own level's sweep |

## Planted faults

Each fault is a patch in `tests/faults/`, listed as a `[[fault]]` in `signoff/thread-pi.toml`. `signoff run` applies it to a copy of the project, runs its build, and requires its command to fail with the text given, after the same command has passed on an unpatched copy. The build tree under `build/cmake` holds absolute paths back to the real sources, so each fault builds a fresh tree in the copy with `make TP=build/fault/thread-pi`, which configures `build/fault` and builds only the `thread-pi` target. Every tree that the Makefile configures compiles through ccache, with its cache in `build/ccache`, which the copy carries, and the project root as its base directory and the locale left out of its hash (`CCACHE_SLOPPINESS=locale`), because a fault build can run under another LANG than the main build. The paths it hashes are then relative, and `build/fault` lies as deep as `build/cmake`, so the fresh tree takes every object that the patch leaves alone from what the main build stored and compiles only the files it touches.

| Fault | Patch | Caught by |
| --- | --- | --- |
| ebufn_4_pulldown_length | `prepare` doubles L of the four nfet fingers on ebufn_4 Z, in the RC, capacitance and device views | `make lvs` on ebufn_4: netgen's `l circuit1: 0.3   circuit2: 0.15   (delta=66.7%, cutoff=1%)` |
| fit_resistance_zero | the fit returns zero for Rd and Rg | `make build/fit/extrinsic.json`: `Rd 0 Ohm against 35 Ohm` and Rg against 80 Ohm, outside 1% |
| pi_swap_net_long | c_near and c_far of net_long change places in every pi that the reduce step computes | `make build/reduce/net_long.json`: `net_long misses: far-end delay` at the unseen points, beyond 5% or 2 ps |

The SPEF unit fault stands in `signoff/pending` until the SPEF writer is built.

## Packages

CMake, ccache, GoogleTest, Eigen 3, toml++, nlohmann-json, CLI11 and OpenSSL libcrypto come from Debian 13 packages under their usual names. No package stands in for another.

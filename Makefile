cells ?= ci
PDK_ROOT ?= /opt/pdk
export PDK_ROOT

KIT := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
KIT_LIB := $(KIT)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
KIT_LEF := $(KIT)/lef/sky130_fd_sc_hd.lef
KIT_SPICE := $(KIT)/spice/sky130_fd_sc_hd.spice
KIT_CDL := $(KIT)/cdl/sky130_fd_sc_hd.cdl
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

MAGIC_TECH := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.tech

# inv_1 is the reduce step's weak driver and the case of the flow tests, inv_2 and
# nand2_2 the mapping inverter and NAND2 (reports/cell_medians.md)
CELLS_ci := $(addprefix sky130_fd_sc_hd__,clkbuf_8 a2bb2oi_1 ebufn_4 inv_1 inv_2 nand2_2)
CELLS_full := $(addprefix sky130_fd_sc_hd__,a2bb2oi_1 mux2i_2 fa_1 ebufn_4 clkbuf_1 clkbuf_2 clkbuf_4 clkbuf_8 \
  inv_1 inv_2 inv_4 nand2_1 nand2_2)
CELLS := $(CELLS_$(cells))
# the device view and the kit's plain netlist of the wiring shift's junction and
# capacitance parts; CI runs them for two cells, which keeps their code under test
VIEW_CELLS_ci := $(addprefix sky130_fd_sc_hd__,inv_1 clkbuf_8)
VIEW_CELLS_full := $(CELLS_full)
VIEW_CELLS := $(filter $(VIEW_CELLS_$(cells)),$(CELLS))
NETS := net_short net_branch net_long
THREE_STATE_CELLS := sky130_fd_sc_hd__ebufn_4
THREE_STATE := $(filter $(THREE_STATE_CELLS),$(CELLS))
DISABLE_SLEWS := tests/cases/three_state/disable_slews.txt
THREE_STATE_RESULTS := $(if $(THREE_STATE),build/report/three_state.md)

# every cell is extracted and checked in both sets, since magic takes about a second a cell
SCALING := $(addprefix sky130_fd_sc_hd__,clkbuf_1 clkbuf_2 clkbuf_4 clkbuf_8)
EXTRACTED := $(addprefix sky130_fd_sc_hd__,a2bb2oi_1 mux2i_2 fa_1 ebufn_4 sdfxtp_1 \
  inv_1 inv_2 inv_4 nand2_1 nand2_2 dfxtp_1) $(SCALING)
CHECKS := $(EXTRACTED:%=build/check/%.json) $(NETS:%=build/check/%.json)
LVS_CELLS ?= $(EXTRACTED)
# the two-port fit is built for cells of one input and one output
FIT_CELLS := $(addprefix sky130_fd_sc_hd__,clkbuf_8 inv_1)
FITS := build/fit/extrinsic.json $(FIT_CELLS:%=build/fit/%.json) $(NETS:%=build/fit/%.json)
LVS_DIR ?= build/lvs
LIBRARY := build/lib/tt/thread_pi_sky130_fd_sc_hd__tt_025C_1v80.lib
REDUCE_DRIVERS := sky130_fd_sc_hd__clkbuf_8 sky130_fd_sc_hd__inv_1
REDUCE_CASES := tests/cases/reduce/cases.txt
REDUCTIONS := $(NETS:%=build/reduce/%.json)
CEFF_LOADS := tests/cases/ceff/loads.txt
CEFFS := $(NETS:%=build/ceff/%.json)
SHIFTS := $(CELLS:%=build/shift/%.json)
MAP_DESIGN := tests/cases/map/adder.v
MAP_TOP := ripple_adder

# mapping candidates are weighed in the full set, against the CI sample's median
MEDIANS_full = --family inverter=$(subst $(space),$(comma),$(addprefix sky130_fd_sc_hd__,inv_1 inv_2 inv_4)) \
  --family nand2=$(subst $(space),$(comma),$(addprefix sky130_fd_sc_hd__,nand2_1 nand2_2)) $(CELLS_ci:%=--sample %)
MEDIANS_ci = $(CELLS_ci:%=--sample %)
MEDIANS = $(TP) cell-medians --kit-liberty $(KIT_LIB) $(CELLS:%=--capacitance build/char/%.json) \
  $(CELLS:%=--rc build/char/%.rc.json) $(VIEW_CELLS:%=--device build/char/%.device.json) \
  $(VIEW_CELLS:%=--plain build/char/%.plain.json) $(MEDIANS_$(cells)) --run "$(RUN)"
SIGNOFF_DIR := build/signoff/thread-pi-$(cells)

# signoff runs faults with OMP_NUM_THREADS=1, which GNU nproc would answer
CORES := $(shell env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)

# a fault's build sets TP=build/fault/thread-pi, a fresh tree in signoff's copy
TP := build/cmake/thread-pi
TP_BUILD := $(patsubst %/,%,$(dir $(TP)))

# ccache keeps its cache in build/, which signoff copies with the project. With the
# root as base directory it hashes paths relative to the tree, and build/cmake and
# build/fault lie at the same depth, so a fault's fresh tree compiles only what its
# patch touches. ccache hashes LANG and the LC variables by default, and a fault
# build that signoff starts can carry another locale than the main build, so the
# locale is left out of the hash.
COMPILER_CACHE := build/ccache
export CCACHE_DIR := $(CURDIR)/$(COMPILER_CACHE)
export CCACHE_BASEDIR := $(CURDIR)
export CCACHE_SLOPPINESS := locale

ROUNDS := 6
DELAY_DECKS := decks/delay.sp decks/three_state_enable.sp decks/three_state_disable.sp
DELAY_TEMPLATES := --template decks/delay.sp --enable-template decks/three_state_enable.sp \
  --disable-template decks/three_state_disable.sp
RUN ?= make check
space := $(subst ,, )
comma := ,

.PHONY: all deps unit tool tests-built test test-after-signoff signoff run-decks check lvs fit reduce reduce-cases ceff shift map clean \
  medians-signoff disable-slews
.DELETE_ON_ERROR:
.SECONDARY:

all: $(LIBRARY) build/report/extraction.md build/report/lvs.md build/report/lumped.md build/report/reduction.md \
  build/report/wiring_shift.md build/report/cell_medians.md build/report/map.md $(THREE_STATE_RESULTS)

tool: $(TP)

$(TP): $(wildcard src/*/*.cpp src/*/*.hpp) CMakeLists.txt
	@command -v ccache >/dev/null || { echo "ccache is not on PATH (make deps installs it)" >&2; exit 1; }
	cmake -S . -B $(TP_BUILD) -DCMAKE_BUILD_TYPE=Release -DCMAKE_CXX_COMPILER_LAUNCHER=ccache >/dev/null
	cmake --build $(TP_BUILD) -j$(CORES) --target thread-pi
	@touch $@

tests-built: $(TP)
	cmake --build $(TP_BUILD) -j$(CORES) --target unit_tests flow_tests

# extraction
build/extract/%.spice: tcl/extract.tcl tcl/steps.tcl
	@command -v magic >/dev/null || { echo "$*: magic is not on PATH" >&2; exit 1; }
	@test -r $(KIT)/mag/$*.mag || { echo "$*: no layout $(KIT)/mag/$*.mag" >&2; exit 1; }
	@mkdir -p build/extract build/run/extract/$*
	cd build/run/extract/$* && CELL=$* MAG=$(KIT)/mag/$*.mag OUT=$(CURDIR)/$@ \
	  magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/tcl/extract.tcl > magic.log 2>&1 \
	  || { tail -20 magic.log; exit 1; }
	@test -s $@ || { echo "$*: magic wrote no netlist" >&2; exit 1; }

# routed test nets
build/extract/net_%.spice build/layout/net_%.geometry: layout/nets.tcl tcl/steps.tcl
	@command -v magic >/dev/null || { echo "net_$*: magic is not on PATH" >&2; exit 1; }
	@mkdir -p build/extract build/layout build/run/layout/net_$*
	cd build/run/layout/net_$* && NET=net_$* OUT=$(CURDIR)/build/extract/net_$*.spice \
	  GEOMETRY=$(CURDIR)/build/layout/net_$*.geometry \
	  magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/nets.tcl > magic.log 2>&1 \
	  || { tail -20 magic.log; echo "net_$*: magic failed" >&2; exit 1; }
	@grep -qs '^\.subckt net_$* ' build/extract/net_$*.spice \
	  || { rm -f build/layout/net_$*.geometry; echo "net_$*: magic wrote no subcircuit" >&2; exit 1; }

# capacitance (library), rc and device views from one parse; make takes the shortest
# stem, so build/netlist/CELL.rc.sp comes from this rule with the stem CELL
build/netlist/%.sp build/netlist/%.rc.sp build/netlist/%.lvs.sp: build/extract/%.spice $(TP)
	@mkdir -p build/netlist
	$(TP) prepare --cell $* --extracted $< --kit $(KIT_SPICE) --capacitance build/netlist/$*.sp \
	  --rc build/netlist/$*.rc.sp --devices build/netlist/$*.lvs.sp

# lvs of the device view against the kit CDL; a mismatch is recorded in the
# result and judged by lvs-report against signoff/pending
$(LVS_DIR)/%.result: build/netlist/%.sp tcl/lvs.tcl tcl/netgen_setup.tcl tcl/steps.tcl
	@command -v netgen >/dev/null || { echo "$*: netgen is not on PATH" >&2; exit 1; }
	@mkdir -p $(LVS_DIR) build/run/lvs/$*
	@cd build/run/lvs/$* && CELL=$* DEVICES=$(CURDIR)/build/netlist/$*.lvs.sp CDL=$(KIT_CDL) \
	  SETUP=$(CURDIR)/tcl/netgen_setup.tcl LOG=$(abspath $(LVS_DIR))/$*.log RESULT=$(abspath $@) \
	  netgen -batch source $(CURDIR)/tcl/lvs.tcl > netgen.out 2>&1 \
	  || { grep -h 'lvs.tcl:' netgen.out >&2 || tail -20 netgen.out >&2; exit 1; }
	@test -s $@ || { echo "$*: netgen wrote no result" >&2; exit 1; }
	@head -1 $@

build/report/lvs.md: $(LVS_CELLS:%=build/lvs/%.result) $(TP) signoff/pending
	@mkdir -p build/report
	@$(TP) lvs-report --pending signoff/pending --markdown $@ --run "$(RUN)" $(LVS_CELLS:%=build/lvs/%.result)

lvs: build/report/lvs.md

# one ngspice process per deck, its own run folder, cached by deck hash; the
# sweep files that a deck writes with wrdata are kept beside its output
build/cache/%.out: build/cache/%.sp
	@mkdir -p build/run/decks/$*
	@cd build/run/decks/$* && rm -f *.wrdata && start=$$(date +%s.%N) && \
	  OMP_NUM_THREADS=1 ngspice -b $(CURDIR)/$< > ngspice.out 2>&1; status=$$?; \
	  echo "$$start $$(date +%s.%N)" > seconds; \
	  if [ $$status -eq 0 ]; then \
	    for data in $$(ls *.wrdata 2>/dev/null); do cp $$data $(CURDIR)/build/cache/$*.$$data || exit 1; done; \
	    cp ngspice.out $(CURDIR)/$@.partial && mv $(CURDIR)/$@.partial $(CURDIR)/$@; \
	  elif [ $$status -lt 128 ]; then cp ngspice.out $(CURDIR)/build/cache/$*.err; echo "ngspice failed: build/run/decks/$*/ngspice.out" >&2; exit 1; \
	  else exit $$status; fi

run-decks: $(DECKS:%=build/cache/%.out)

# rounds: the tool writes the decks it lacks and exits 3, make runs them, the tool reads them
define rounds
@for round in $$(seq $(ROUNDS)); do \
  $(1); \
  status=$$?; \
  [ $$status -eq 0 ] && exit 0; \
  [ $$status -eq 3 ] || exit $$status; \
  $(MAKE) --no-print-directory -k run-decks DECKS="$$(cat $(2) | tr '\n' ' ')" || true; \
done; echo "$*: ngspice rounds did not finish in $(ROUNDS) rounds" >&2; exit 1
endef

# a three-state output's load index holds its own driver-off capacitance
build/char/%.json: build/netlist/%.sp $(DELAY_DECKS) $(TP)
	@mkdir -p build/char build/cache
	$(call rounds,$(TP) characterise --cell $* --kit-liberty $(KIT_LIB) --lef $(KIT_LEF) --netlist $< \
	    $(if $(filter $*,$(THREE_STATE_CELLS)),--pin-capacitance build/char/$*.zcap.json) \
	    $(DELAY_TEMPLATES) --cache build/cache --decks build/char/$*.decks --output $@,build/char/$*.decks)

$(THREE_STATE_CELLS:%=build/char/%.json): build/char/%.json: build/char/%.zcap.json

# the written grid again on the RC view, the device view and the kit's plain netlist, for the wiring shift
# static, because build/char/%.json would also match with the stem CELL.rc
$(patsubst %,build/char/%.rc.json,$(sort $(CELLS_ci) $(CELLS_full))): build/char/%.rc.json: build/char/%.json build/netlist/%.rc.sp \
  $(DELAY_DECKS) $(TP)
	$(call rounds,$(TP) characterise --cell $* --kit-liberty $(KIT_LIB) --lef $(KIT_LEF) --netlist build/netlist/$*.rc.sp \
	    $(DELAY_TEMPLATES) --grid-from $< --cache build/cache --decks build/char/$*.rc.decks --output $@,build/char/$*.rc.decks)

build/char/%.device.json: build/char/%.json build/netlist/%.sp $(DELAY_DECKS) $(TP)
	$(call rounds,$(TP) characterise --cell $* --kit-liberty $(KIT_LIB) --lef $(KIT_LEF) --netlist build/netlist/$*.lvs.sp \
	    $(DELAY_TEMPLATES) --grid-from $< --cache build/cache --decks build/char/$*.device.decks --output $@,build/char/$*.device.decks)

build/char/%.plain.json: build/char/%.json $(KIT_SPICE) $(DELAY_DECKS) $(TP)
	$(call rounds,$(TP) characterise --cell $* --kit-liberty $(KIT_LIB) --lef $(KIT_LEF) --netlist $(KIT_SPICE) \
	    $(DELAY_TEMPLATES) --grid-from $< --cache build/cache --decks build/char/$*.plain.decks --output $@,build/char/$*.plain.decks)

# the output capacitance of a three-state cell with its driver off
build/char/%.zcap.json: build/netlist/%.sp decks/z_capacitance.sp $(TP)
	@mkdir -p build/char build/cache
	$(call rounds,$(TP) z-capacitance --cell $* --netlist $< --kit-liberty $(KIT_LIB) \
	    --template decks/z_capacitance.sp --cache build/cache --decks build/char/$*.zcap.decks --output $@,build/char/$*.zcap.decks)

# three-state cells: the disable tables against direct runs at unseen slews, drawn once and committed

disable-slews: $(TP)
	$(TP) disable-slews --kit-liberty $(KIT_LIB) --cell sky130_fd_sc_hd__ebufn_4 --seed 2291 --count 8 \
	  --slews 0.01 1.5 --off-grid 2 --output $(DISABLE_SLEWS)

build/three_state/%.disable.json: build/char/%.json build/netlist/%.sp $(DISABLE_SLEWS) $(DELAY_DECKS) $(TP)
	@mkdir -p build/three_state build/cache
	$(call rounds,$(TP) disable-check --cell $* --kit-liberty $(KIT_LIB) --lef $(KIT_LEF) --netlist build/netlist/$*.sp \
	    $(DELAY_TEMPLATES) --result $< --cases $(DISABLE_SLEWS) --cache build/cache \
	    --decks build/three_state/$*.disable.decks --output $@,build/three_state/$*.disable.decks)

# hand-written decks of ebufn_4 for second figures, filled with the models and the rc view
build/three_state/%.out: tests/cases/three_state/%.sp build/netlist/sky130_fd_sc_hd__ebufn_4.sp
	@mkdir -p build/three_state build/run/three_state/$*
	@sed -e 's|{models}|$(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice|' \
	  -e 's|{netlist}|$(CURDIR)/build/netlist/sky130_fd_sc_hd__ebufn_4.sp|' $< > build/run/three_state/$*/deck.sp
	@cd build/run/three_state/$* && OMP_NUM_THREADS=1 ngspice -b deck.sp > ngspice.out 2>&1 \
	  || { tail -20 ngspice.out; echo "$*: ngspice failed" >&2; exit 1; }
	@grep -q '^second ' build/run/three_state/$*/ngspice.out || { echo "$*: no second figure" >&2; exit 1; }
	@cp build/run/three_state/$*/ngspice.out $@

# ebufn_4's device view and plain netlist run in the full set only
THREE_STATE_VIEWS := $(filter $(THREE_STATE),$(VIEW_CELLS))

build/report/three_state.md: build/char/sky130_fd_sc_hd__ebufn_4.json build/char/sky130_fd_sc_hd__ebufn_4.rc.json \
  $(THREE_STATE_VIEWS:%=build/char/%.device.json) $(THREE_STATE_VIEWS:%=build/char/%.plain.json) \
  build/three_state/sky130_fd_sc_hd__ebufn_4.disable.json build/char/sky130_fd_sc_hd__ebufn_4.zcap.json \
  build/three_state/enable_no_pull.out build/three_state/disable_point.out $(TP)
	@mkdir -p build/report
	$(TP) three-state-report --kit-liberty $(KIT_LIB) --capacitance build/char/sky130_fd_sc_hd__ebufn_4.json \
	  --rc build/char/sky130_fd_sc_hd__ebufn_4.rc.json $(THREE_STATE_VIEWS:%=--device build/char/%.device.json) \
	  $(THREE_STATE_VIEWS:%=--plain build/char/%.plain.json) \
	  --disable build/three_state/sky130_fd_sc_hd__ebufn_4.disable.json \
	  --z-capacitance build/char/sky130_fd_sc_hd__ebufn_4.zcap.json --enable-second build/three_state/enable_no_pull.out \
	  --disable-second build/three_state/disable_point.out --markdown $@ --run "$(RUN)"

# the wiring shift's resistance part for every cell, and the junction and capacitance parts and the split
# by net where the device view and the plain netlist are run
SHIFT_RESISTANCE := $(filter-out $(VIEW_CELLS),$(CELLS))
SHIFT = $(TP) wiring-shift --cell $* --capacitance build/char/$*.json --rc build/char/$*.rc.json \
  --capacitance-view build/netlist/$*.sp --rc-view build/netlist/$*.rc.sp --kit-liberty $(KIT_LIB) --lef $(KIT_LEF) \
  $(DELAY_TEMPLATES) --cache build/cache --restored build/shift --decks build/shift/$*.decks --output $@

$(VIEW_CELLS:%=build/shift/%.json): build/shift/%.json: build/char/%.json build/char/%.rc.json \
  build/char/%.device.json build/char/%.plain.json build/netlist/%.sp build/netlist/%.rc.sp $(DELAY_DECKS) $(TP)
	@mkdir -p build/shift build/cache
	$(call rounds,$(SHIFT) --device build/char/$*.device.json --plain build/char/$*.plain.json \
	    --device-view build/netlist/$*.lvs.sp --per-net,build/shift/$*.decks)

$(SHIFT_RESISTANCE:%=build/shift/%.json): build/shift/%.json: build/char/%.json build/char/%.rc.json \
  build/netlist/%.sp build/netlist/%.rc.sp $(DELAY_DECKS) $(TP)
	@mkdir -p build/shift build/cache
	$(call rounds,$(SHIFT),build/shift/$*.decks)

build/report/wiring_shift.md: $(SHIFTS) $(TP)
	@mkdir -p build/report
	$(TP) wiring-shift-report --cell-set $(cells) --markdown $@ --run "$(RUN)" $(SHIFTS) > /dev/null

# extraction checks
build/check/%.json: build/netlist/%.rc.sp build/netlist/%.sp decks/pin_capacitance.sp decks/net_resistance.sp $(TP)
	@mkdir -p build/check build/cache
	$(call rounds,$(TP) check --cell $* --netlist $< --library-view build/netlist/$*.sp \
	    --devices build/netlist/$*.lvs.sp --ext build/extract/$*.ext \
	    --kit $(KIT_SPICE) \
	    --kit-liberty $(KIT_LIB) --capacitance-template decks/pin_capacitance.sp \
	    --resistance-template decks/net_resistance.sp --probe-views build/check/$*.probe.sp \
	    --cache build/cache --decks build/check/$*.decks --output $@,build/check/$*.decks)

build/check/net_%.json: build/extract/net_%.spice build/layout/net_%.geometry $(TP)
	@mkdir -p build/check
	$(TP) check-net --net net_$* --netlist $< --ext build/extract/net_$*.ext --geometry build/layout/net_$*.geometry \
	  --technology $(MAGIC_TECH) --output $@

build/report/extraction.md: $(CHECKS) $(TP) signoff/pending
	@mkdir -p build/report
	$(TP) extraction-report --pending signoff/pending --csv build/report/extraction.csv --markdown $@ \
	  --run "$(RUN)" --scaling $(subst $(space),$(comma),$(SCALING)) $(CHECKS) > /dev/null

check: build/report/extraction.md

# small-signal fits: the extrinsic network of the proof, the CI cells, the test nets
build/fit/extrinsic.json: tests/cases/fit/extrinsic.sp decks/two_port_ac.sp $(TP)
	@mkdir -p build/fit build/cache
	$(call rounds,$(TP) fit --kind network --name extrinsic --netlist $< --subcircuit extrinsic \
	    --template decks/two_port_ac.sp --cache build/cache --decks build/fit/extrinsic.decks --output $@,build/fit/extrinsic.decks)

build/fit/sky130_fd_sc_hd__%.json: build/netlist/sky130_fd_sc_hd__%.rc.sp decks/two_port_ac.sp $(TP)
	@mkdir -p build/fit build/cache
	$(call rounds,$(TP) fit --kind cell --name sky130_fd_sc_hd__$* --netlist $< --subcircuit sky130_fd_sc_hd__$* \
	    --kit-liberty $(KIT_LIB) --template decks/two_port_ac.sp --cache build/cache \
	    --decks build/fit/sky130_fd_sc_hd__$*.decks --output $@,build/fit/sky130_fd_sc_hd__$*.decks)

build/fit/net_%.json: build/extract/net_%.spice build/check/net_%.json decks/two_port_ac.sp $(TP)
	@mkdir -p build/fit build/cache
	$(call rounds,$(TP) fit --kind net --name net_$* --netlist $< --subcircuit net_$* --check build/check/net_$*.json \
	    --template decks/two_port_ac.sp --cache build/cache --decks build/fit/net_$*.decks --output $@,build/fit/net_$*.decks)

build/report/lumped.md: $(FITS) $(CHECKS) $(TP) signoff/pending
	@mkdir -p build/report
	$(TP) lumped-report --pending signoff/pending --csv build/report/lumped.csv --markdown $@ --run "$(RUN)" \
	  --checks build/check $(FITS)

fit: build/report/lumped.md

# reduced nets: the unseen points are drawn once and committed
reduce-cases: $(TP)
	$(TP) reduce-cases --kit-liberty $(KIT_LIB) $(NETS:%=--net %) $(REDUCE_DRIVERS:%=--driver %) \
	  --seed 1481 --count 8 --slews 0.01 1.5 --loads 0.5 50 --off-grid 2 --output $(REDUCE_CASES)

build/reduce/net_%.json: build/extract/net_%.spice build/check/net_%.json $(REDUCE_DRIVERS:%=build/netlist/%.sp) \
  $(REDUCE_CASES) decks/reduced_net.sp decks/net_admittance.sp decks/pole_response.sp signoff/pending $(TP)
	@mkdir -p build/reduce build/cache
	$(call rounds,$(TP) reduce --net net_$* --netlist $< --check build/check/net_$*.json --cases $(REDUCE_CASES) \
	    --kit-liberty $(KIT_LIB) $(foreach driver,$(REDUCE_DRIVERS),--driver $(driver)=build/netlist/$(driver).sp) \
	    --proof-template decks/reduced_net.sp --admittance-template decks/net_admittance.sp \
	    --pole-template decks/pole_response.sp --cache build/cache --decks build/reduce/net_$*.decks \
	    --pending signoff/pending --output $@,build/reduce/net_$*.decks)

# effective capacitance: after the liberty step, because it reads the written library
build/ceff/net_%.json: build/reduce/net_%.json build/extract/net_%.spice build/check/net_%.json $(LIBRARY) \
  $(CEFF_LOADS) $(REDUCE_DRIVERS:%=build/netlist/%.sp) decks/ceff_lumped.sp decks/ceff_charge.sp signoff/pending $(TP)
	@mkdir -p build/ceff build/cache
	$(call rounds,$(TP) ceff --net net_$* --netlist build/extract/net_$*.spice --check build/check/net_$*.json \
	    --reduction $< --liberty $(LIBRARY) --kit-liberty $(KIT_LIB) --loads $(CEFF_LOADS) \
	    $(foreach driver,$(REDUCE_DRIVERS),--driver $(driver)=build/netlist/$(driver).sp) \
	    --lumped-template decks/ceff_lumped.sp --charge-template decks/ceff_charge.sp \
	    --cache build/cache --decks build/ceff/net_$*.decks --pending signoff/pending --cell-set $(cells) \
	    --output $@,build/ceff/net_$*.decks)

build/report/reduction.md: $(REDUCTIONS) $(CEFFS) $(TP)
	@mkdir -p build/report
	$(TP) reduction-report --markdown $@ --run "$(RUN)" $(CEFFS:%=--ceff %) $(REDUCTIONS) > /dev/null

# each cell's median against the kit on the views run for it; medians-signoff
# adds signoff's figures once signoff has run
MEDIAN_RESULTS := $(CELLS:%=build/char/%.json) $(CELLS:%=build/char/%.rc.json) \
  $(VIEW_CELLS:%=build/char/%.device.json) $(VIEW_CELLS:%=build/char/%.plain.json)

build/report/cell_medians.md: $(MEDIAN_RESULTS) $(TP)
	@mkdir -p build/report
	$(MEDIANS) --markdown $@ > /dev/null

medians-signoff: $(MEDIAN_RESULTS) $(TP)
	@test -s $(SIGNOFF_DIR)/report.json || { echo "no signoff report in $(SIGNOFF_DIR)" >&2; exit 1; }
	$(MEDIANS) --report $(SIGNOFF_DIR)/report.json --reference $(SIGNOFF_DIR)/models/reference.tt.csv --liberty $(LIBRARY) \
	  --markdown build/report/cell_medians.md > /dev/null

reduce: $(REDUCTIONS)

ceff: $(CEFFS)

shift: build/report/wiring_shift.md

$(LIBRARY): $(CELLS:%=build/char/%.json) $(CELLS:%=build/lvs/%.result) $(THREE_STATE:%=build/char/%.zcap.json) \
  $(THREE_STATE:%=build/three_state/%.disable.json) $(TP) signoff/pending
	@mkdir -p $(dir $@) build/report
	$(TP) liberty --kit-liberty $(KIT_LIB) --pending signoff/pending --signoff-name thread-pi-$(cells) --output $@ \
	  --left-out build/report/left_out.txt $(THREE_STATE:%=--output-capacitance build/char/%.zcap.json) \
	  $(THREE_STATE:%=--disable-check build/three_state/%.disable.json) \
	  --lvs build/lvs $(CELLS:%=build/char/%.json)

# a yosys run that ends in an error keeps its log and leaves no netlist, and
# map-check judges it against signoff/pending. Yosys keeps abc's conversion of a
# library under TMPDIR, found again by the library's path and trusted while it is
# no older than the file to the second, so a library written again within a
# second of an earlier map would be read stale. Each run therefore gets an empty
# TMPDIR of its own.
build/map/netlist.v build/map/yosys.log &: $(LIBRARY) $(MAP_DESIGN) tcl/map.tcl tcl/steps.tcl
	@command -v yosys >/dev/null || { echo "map: yosys is not on PATH" >&2; exit 1; }
	@rm -rf build/run/map build/map && mkdir -p build/map build/run/map/tmp
	@cd build/run/map && TMPDIR=$(CURDIR)/build/run/map/tmp LIBERTY=$(CURDIR)/$(LIBRARY) \
	  DESIGN=$(CURDIR)/$(MAP_DESIGN) TOP=$(MAP_TOP) NETLIST=$(CURDIR)/build/map/netlist.v \
	  yosys -c $(CURDIR)/tcl/map.tcl > yosys.log 2>&1; status=$$?; \
	  [ $$status -lt 128 ] || exit $$status; \
	  cp yosys.log $(CURDIR)/build/map/yosys.log || exit 1; \
	  if [ $$status -ne 0 ]; then \
	    rm -f $(CURDIR)/build/map/netlist.v; \
	    grep -E '^(Warning|ERROR|Error|ABC: Error|map\.tcl:)' yosys.log >&2; \
	    echo "map: yosys ended with status $$status (build/run/map/yosys.log)" >&2; \
	  fi

build/report/map.md: build/map/netlist.v build/map/yosys.log $(LIBRARY) signoff/pending $(TP)
	@mkdir -p build/report
	$(TP) map-check --log build/map/yosys.log --netlist build/map/netlist.v --liberty $(LIBRARY) \
	  --pending signoff/pending --markdown $@ --run "$(RUN)"

map: build/report/map.md

signoff: $(LIBRARY) $(CELLS:%=build/netlist/%.sp)
	signoff run signoff/thread-pi.toml -D cells=$(cells)

test: tests-built $(LIBRARY) $(CELLS:%=build/netlist/%.sp) build/report/extraction.md build/report/lvs.md \
  build/report/lumped.md build/report/reduction.md build/report/wiring_shift.md build/report/cell_medians.md \
  build/report/map.md $(THREE_STATE_RESULTS)
	cd build/cmake && ctest --output-on-failure -j$(CORES) -E '^AfterSignoff\.'

# tests that read what signoff run wrote
test-after-signoff: tests-built
	@test -d $(SIGNOFF_DIR) || { echo "no signoff run in $(SIGNOFF_DIR)" >&2; exit 1; }
	cd build/cmake && ctest --output-on-failure -R '^AfterSignoff\.'

clean:
	rm -rf build

PACKAGES := cmake g++ make ccache pkg-config libeigen3-dev libgtest-dev libgmock-dev \
  libtomlplusplus-dev nlohmann-json3-dev libcli11-dev libssl-dev

deps:
	@dpkg -s $(PACKAGES) >/dev/null 2>&1 || { apt-get update && DEBIAN_FRONTEND=noninteractive apt-get install -y $(PACKAGES); }

unit: tests-built
	cd build/cmake && ctest --output-on-failure -j$(CORES) -L unit

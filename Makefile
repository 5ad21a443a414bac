cells ?= ci
PDK_ROOT ?= /opt/pdk
export PDK_ROOT

KIT := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
KIT_LIB := $(KIT)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
KIT_LEF := $(KIT)/lef/sky130_fd_sc_hd.lef
KIT_SPICE := $(KIT)/spice/sky130_fd_sc_hd.spice
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

CELLS_ci := sky130_fd_sc_hd__clkbuf_8 sky130_fd_sc_hd__inv_1
CELLS_full := $(CELLS_ci)
CELLS := $(CELLS_$(cells))
LIBRARY := build/lib/tt/thread_pi_sky130_fd_sc_hd__tt_025C_1v80.lib

TP := build/cmake/thread-pi
ROUNDS := 6

.PHONY: all deps unit tool test signoff run-decks clean
.DELETE_ON_ERROR:
.SECONDARY:

all: $(LIBRARY)

tool: $(TP)

$(TP): $(wildcard src/*/*.cpp src/*/*.hpp tests/unit/*.cpp tests/unit/*.hpp tests/flow/*.cpp) CMakeLists.txt
	cmake -S . -B build/cmake -DCMAKE_BUILD_TYPE=Release >/dev/null
	cmake --build build/cmake -j$$(nproc) --target thread-pi unit_tests flow_tests
	@touch $@

# extraction
build/extract/%.spice: tcl/extract.tcl
	@mkdir -p build/extract build/run/extract/$*
	cd build/run/extract/$* && CELL=$* MAG=$(KIT)/mag/$*.mag OUT=$(CURDIR)/$@ \
	  magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/tcl/extract.tcl > magic.log 2>&1 \
	  || { tail -20 magic.log; exit 1; }
	@test -s $@ || { echo "$*: magic wrote no netlist" >&2; exit 1; }

# rc and device views
build/netlist/%.sp: build/extract/%.spice $(TP)
	@mkdir -p build/netlist
	$(TP) prepare --cell $* --extracted $< --kit $(KIT_SPICE) --rc $@ --devices build/netlist/$*.lvs.sp

# one ngspice process per deck, its own run folder, cached by deck hash
build/cache/%.out: build/cache/%.sp
	@mkdir -p build/run/decks/$*
	@cd build/run/decks/$* && start=$$(date +%s.%N) && \
	  OMP_NUM_THREADS=1 ngspice -b $(CURDIR)/$< > ngspice.out 2>&1; status=$$?; \
	  echo "$$start $$(date +%s.%N)" > seconds; \
	  if [ $$status -eq 0 ]; then cp ngspice.out $(CURDIR)/$@.partial && mv $(CURDIR)/$@.partial $(CURDIR)/$@; \
	  elif [ $$status -lt 128 ]; then cp ngspice.out $(CURDIR)/build/cache/$*.err; echo "ngspice failed: build/run/decks/$*/ngspice.out" >&2; exit 1; \
	  else exit $$status; fi

run-decks: $(DECKS:%=build/cache/%.out)

# characterisation rounds: the tool writes the decks it lacks, make runs them
build/char/%.json: build/netlist/%.sp decks/delay.sp $(TP)
	@mkdir -p build/char build/cache
	@for round in $$(seq $(ROUNDS)); do \
	  $(TP) characterise --cell $* --kit-liberty $(KIT_LIB) --lef $(KIT_LEF) --netlist $< \
	    --template decks/delay.sp --cache build/cache --decks build/char/$*.decks --output $@; \
	  status=$$?; \
	  [ $$status -eq 0 ] && exit 0; \
	  [ $$status -eq 3 ] || exit $$status; \
	  $(MAKE) --no-print-directory -k run-decks DECKS="$$(cat build/char/$*.decks | tr '\n' ' ')" || true; \
	done; echo "$*: characterisation did not finish in $(ROUNDS) rounds" >&2; exit 1

$(LIBRARY): $(CELLS:%=build/char/%.json) $(TP) signoff/pending
	@mkdir -p $(dir $@) build/report
	$(TP) liberty --kit-liberty $(KIT_LIB) --pending signoff/pending --output $@ --left-out build/report/left_out.txt $(CELLS:%=build/char/%.json)

signoff: $(LIBRARY) $(CELLS:%=build/netlist/%.sp)
	signoff run signoff/thread-pi.toml -D cells=$(cells)

test: $(LIBRARY) $(CELLS:%=build/netlist/%.sp)
	cd build/cmake && ctest --output-on-failure -j$$(nproc)

clean:
	rm -rf build

PACKAGES := cmake g++ make pkg-config libeigen3-dev libgtest-dev libgmock-dev \
  libtomlplusplus-dev nlohmann-json3-dev libcli11-dev libssl-dev

deps:
	@dpkg -s $(PACKAGES) >/dev/null 2>&1 || { apt-get update && DEBIAN_FRONTEND=noninteractive apt-get install -y $(PACKAGES); }

unit: $(TP)
	cd build/cmake && ctest --output-on-failure -j$$(nproc) -L unit

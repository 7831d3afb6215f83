# =============================================================================
# Makefile    Layout primitives and band-pass filter flow
# =============================================================================

PDK_ROOT ?= /opt/pdk
PDK      ?= sky130A
MAGICRC  := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
MAGIC    := magic -dnull -noconsole -rcfile $(MAGICRC)
CONFIGS  := signoff/primitives.toml signoff/bandpass.toml

LIBRARY  := $(wildcard layout/primitives/*.tcl)

export PDK_ROOT PDK

# -----------------------------------------------------------------------------
# Build
# -----------------------------------------------------------------------------

.PHONY: all layout netlist bench merged merged-primitives merged-bandpass bias sizing sizes schematic check-sizes area config datasheet drc lvs signoff summary crossings tail-study unit test clean

all: layout bench sizing check-sizes area signoff summary

layout: build/layout.stamp build/bandpass.stamp

netlist: build/layout.stamp build/netlist/bandpass.spice

build/layout.stamp: $(LIBRARY) layout/build.tcl layout/sweep.tcl
	@mkdir -p build
	$(MAGIC) layout/build.tcl < /dev/null > build/layout.out 2>&1 || { cat build/layout.out; exit 1; }
	@grep '^build' build/layout.out
	@touch $@

# Band-pass subcells, drawn from the sizes file
BLOCK    := $(wildcard layout/bandpass/*.tcl)

build/bandpass.stamp: $(LIBRARY) $(BLOCK) sizing/bandpass.sizes sizing/sizes.tcl
	@mkdir -p build/bandpass
	$(MAGIC) layout/bandpass/build.tcl < /dev/null > build/bandpass/build.out 2>&1 || { cat build/bandpass/build.out; exit 1; }
	@grep '^build' build/bandpass/build.out
	@touch $@

BENCHES  := mirror pair capacitor array
TESTBENCHES := tune supply ringdown thd noise match cmloop lines

bench: $(BENCHES:%=build/bench/%.spice) $(TESTBENCHES:%=build/bench/%.spice) build/bench/bias.spice build/bench/tail.spice

$(BENCHES:%=build/bench/%.spice): build/bench/%.spice: benches/%.tcl layout/sweep.tcl $(LIBRARY)
	tclsh $< $@

# gm/ID tables of every device type at every corner of the band-pass table
sizing: build/gmid/tables.stamp

build/gmid/tables.stamp: sizing/gmid.tcl
	@mkdir -p build/gmid
	tclsh sizing/gmid.tcl build/gmid > build/gmid/run.out 2>&1 || { cat build/gmid/run.out; exit 1; }
	@touch $@

config:
	tclsh layout/config.tcl > signoff/primitives.toml

# Cells that are signed off on their merged extraction, from the sweep. Each
# is extracted by signoff with its variable set empty, because signoff
# returns the merged netlist itself for a cell that names one.
MERGED_CELLS := $(shell echo 'if {[catch {source layout/sweep.tcl; puts $$merged} message]} {puts stderr $$message; exit 1}' | tclsh)
ifneq ($(.SHELLSTATUS),0)
$(error layout/sweep.tcl gives no merged list)
endif

# Every drawn band-pass subcell, from the [[cell]] tables of its configuration
DRAWN_CELLS := $(shell tclsh layout/cells.tcl signoff/bandpass.toml)
ifneq ($(.SHELLSTATUS),0)
$(error signoff/bandpass.toml gives no list of drawn cells)
endif

merged: merged-primitives merged-bandpass

merged-primitives: $(MERGED_CELLS:%=build/merged/%.spice)

merged-bandpass: $(DRAWN_CELLS:%=build/merged/%.spice)

$(MERGED_CELLS:%=build/merged/%.spice): build/merged/%.spice: build/layout.stamp layout/merge.tcl
	@mkdir -p build/merged
	@signoff extract signoff/primitives.toml $* -D merged_$*= > build/merged/$*.out 2>&1 \
	    || { cat build/merged/$*.out; exit 1; }
	tclsh layout/merge.tcl build/extracted/$*.spice $@

$(DRAWN_CELLS:%=build/merged/%.spice): build/merged/%.spice: build/bandpass.stamp build/netlist/bandpass.spice layout/merge.tcl
	@mkdir -p build/merged
	@signoff extract signoff/bandpass.toml $* -D merged_$*= > build/merged/$*.out 2>&1 \
	    || { cat build/merged/$*.out; exit 1; }
	tclsh layout/merge.tcl build/extracted/$*.spice $@

# -----------------------------------------------------------------------------
# Band-pass schematic
# -----------------------------------------------------------------------------

SCHEMATICS := $(wildcard xschem/*.sch xschem/*.sym)
XSCHEM     := xschem -n -s -q -x --rcfile xschem/xschemrc

# Block sizes from the gm/ID tables, and the schematics from the sizes
sizes: build/gmid/tables.stamp
	tclsh sizing/bandpass.tcl build/gmid > build/bandpass.sizes
	mv build/bandpass.sizes sizing/bandpass.sizes

schematic:
	tclsh xschem/draw.tcl

# xschem 3.4.7 exits with status 10 in batch mode even after a complete
# netlist of a schematic with kit devices, so that status is let through
# and the netlist itself is checked.
build/netlist/bandpass.spice: $(SCHEMATICS) xschem/xschemrc
	@mkdir -p build/netlist
	@rm -f $@
	@$(XSCHEM) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/netlist -N bandpass.spice \
	    xschem/bandpass.sch > build/netlist/bandpass.out 2>&1 || test $$? -eq 10
	@grep -q '^\.subckt bandpass ' $@ && test "$$(grep -v '^ *$$' $@ | tail -n 1)" = ".ends" \
	    || { cat build/netlist/bandpass.out; echo "xschem wrote no complete netlist of bandpass"; exit 1; }
	@echo "build/netlist/bandpass.spice"

build/bench/%.spice: xschem/%_tb.sch benches/%.ctl $(SCHEMATICS) xschem/xschemrc
	@mkdir -p build/bench
	@rm -f $@
	@$(XSCHEM) --tcl 'set undo_type memory' -o build/bench -N $*.spice $< > build/bench/$*.out 2>&1 || test $$? -eq 10
	@grep -q '^x1 .* bandpass$$' $@ && grep -q '^\.end$$' $@ \
	    || { cat build/bench/$*.out; echo "xschem wrote no complete testbench $*"; exit 1; }
	@echo "$@"

build/bench/supply.spice build/bench/thd.spice build/bench/noise.spice: benches/settings.ctl

build/bench/tail.spice: benches/tail.tcl sizing/bandpass.sizes sizing/sizes.tcl
	tclsh benches/tail.tcl $@

build/bench/bias.spice: xschem/bias_tb.sch benches/bias.ctl $(SCHEMATICS) xschem/xschemrc
	@mkdir -p build/bench
	@rm -f $@
	@$(XSCHEM) --tcl 'set undo_type memory' -o build/bench -N bias.spice $< > build/bench/bias.out 2>&1 || test $$? -eq 10
	@grep -q '^xreference1 .* bp_reference$$' $@ && grep -q '^\.end$$' $@ \
	    || { cat build/bench/bias.out; echo "xschem wrote no complete testbench bias"; exit 1; }
	@echo "$@"

# Unit current of 30 reference copies with the kit's mismatch models at tt,
# for the common term of sigma of f0
bias: build/bench/bias.spice
	@mkdir -p build/bias
	@{ echo "* bias: reference mismatch at tt"; \
	   echo ".lib $(PDK_ROOT)/$(PDK)/libs.tech/combined/sky130.lib.spice tt_mm"; \
	   echo ".option seed=1"; echo ".param vdd=1.0"; sed 1d $<; } > build/bias/bias.spice
	@ngspice -b build/bias/bias.spice > build/bias/bias.txt 2>&1 || { cat build/bias/bias.txt; exit 1; }
	@grep '^unit_' build/bias/bias.txt

check-sizes: build/netlist/bandpass.spice
	tclsh sizing/sizes.tcl sizing/bandpass.sizes build/netlist/bandpass.spice

# Area budget of the block from the drawn tiles and the sizes, kept in
# build/area/budget.txt. The run is named by its commit, or as a working
# tree when anything is uncommitted.
area: layout
	@mkdir -p build/area
	@$(MAGIC) layout/area_measure.tcl < /dev/null > build/area/measure.out 2>&1 \
	    || { grep '^area_measure:' build/area/measure.out || cat build/area/measure.out; exit 1; }
	@run="make area on commit $$(git rev-parse --short HEAD)"; \
	test -z "$$(git status --porcelain)" || run="make area on a working tree"; \
	tclsh layout/area.tcl "$$run" > build/area/budget.txt && cat build/area/budget.txt

# -----------------------------------------------------------------------------
# Sign-off
# -----------------------------------------------------------------------------

# Every configuration is run whole; the verdict is its last line.
signoff: layout netlist bench merged
	@status=0; for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    signoff run $$config > build/signoff-$$name.txt 2>&1 || status=1; \
	    cat build/signoff-$$name.txt; \
	done; exit $$status

# Tables of doc/primitives_results.rst and doc/bandpass_results.rst from
# the last whole sign-off runs
datasheet: bias
	@commit="on commit $$(git rev-parse --short HEAD)"; \
	test -z "$$(git status --porcelain)" || commit="$$commit with uncommitted changes"; \
	tclsh doc/datasheet.tcl "signoff run signoff/primitives.toml $$commit" > build/primitives_results.rst && \
	tclsh doc/bandpass_datasheet.tcl "signoff run signoff/bandpass.toml $$commit" > build/bandpass_results.rst && \
	mv build/primitives_results.rst doc/primitives_results.rst && \
	mv build/bandpass_results.rst doc/bandpass_results.rst

drc lvs: layout bench merged
	@for config in $(CONFIGS); do signoff run $$config --only $@ || exit 1; done

summary:
	@for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    tail -n 1 build/signoff-$$name.txt 2>/dev/null || echo "$$name: not run"; \
	done
	@echo "Open rows (signoff/pending):"
	@grep -v '^#' signoff/pending | grep -v '^$$' | sed 's/^/  /'

# The input tail's least weight at 85 C with its switches lengthened or left
# out, on the schematic, outside CI
tail-study: build/netlist/bandpass.spice build/bench/tail.spice
	tclsh doc/tail_study.tcl build/tail_study

# -----------------------------------------------------------------------------
# Crossing study
# -----------------------------------------------------------------------------

CROSSINGS := ss_cold ff_hot ss_rc_low ff_rc_high

# Benches at the corner crossings, outside CI, and doc/crossings_results.rst
# from their outputs. Every corner runs on one copy of the netlist and the
# testbenches, because they may be written again during the runs. Two
# corners run at a time on one core each, in folders of their own, because
# signoff locks its default folder. The match bench's mismatch samples at
# the corner of the configuration's stable_mc row follow on two cores. A
# failed run does not stop the others, and the writer reports its figures
# as missing and fails.
crossings: build/netlist/bandpass.spice build/bench/tune.spice build/bench/ringdown.spice build/bench/lines.spice build/bench/match.spice
	@rm -rf build/crossings
	@mkdir -p build/crossings/bench
	@cp build/netlist/bandpass.spice build/crossings/bandpass.spice
	@cp build/bench/tune.spice build/bench/ringdown.spice build/bench/lines.spice build/bench/match.spice build/crossings/bench
	@for file in build/crossings/bandpass.spice build/crossings/bench/*.spice; do \
	    grep -v '^ *$$' $$file | tail -n 1 | grep -q '^\.ends\?$$' \
	        || { echo "$$file was copied while it was written, run make crossings again"; exit 1; }; \
	done
	@commit="on commit $$(git rev-parse --short HEAD)"; \
	test -z "$$(git status --porcelain)" || commit="$$commit with uncommitted changes"; \
	commit="$$commit, netlist MD5 $$(md5sum < build/crossings/bandpass.spice | cut -c1-8)"; \
	count=0; for name in $(CROSSINGS); do \
	    ( start=$$(date +%s); \
	      signoff sim signoff/crossings.toml tune ringdown lines --corner $$name -j 1 \
	          -D netlist=build/crossings/bandpass.spice -D decks=build/crossings/bench \
	          --out build/crossings/$$name > build/crossings/$$name.txt 2>&1; \
	      echo "run time: $$(( $$(date +%s) - start )) s" >> build/crossings/$$name.txt; \
	      echo "build/crossings/$$name.txt" ) & \
	    count=$$((count + 1)); \
	    test $$((count % 2)) -ne 0 || wait; \
	done; wait; \
	start=$$(date +%s); \
	signoff sim signoff/crossings.toml match -j 2 \
	    -D netlist=build/crossings/bandpass.spice -D decks=build/crossings/bench \
	    --out build/crossings/mismatch > build/crossings/mismatch.txt 2>&1; \
	echo "run time: $$(( $$(date +%s) - start )) s" >> build/crossings/mismatch.txt; \
	echo "build/crossings/mismatch.txt"; \
	tclsh doc/crossings.tcl "signoff sim signoff/crossings.toml tune ringdown lines and match $$commit" \
	    build/crossings $(CROSSINGS) > build/crossings/results.rst; status=$$?; \
	test $$status -gt 1 || mv build/crossings/results.rst doc/crossings_results.rst; \
	exit $$status

# -----------------------------------------------------------------------------
# Tests
# -----------------------------------------------------------------------------

unit:
	@mkdir -p build
	@tclsh tests/run.tcl > build/unit.txt 2>&1; status=$$?; cat build/unit.txt; exit $$status

# The unit tests run after the flow, because some of them read what it built.
# Both halves always run, and either one failing fails the target.
test:
	@status=0; $(MAKE) all || status=1; $(MAKE) unit || status=1; exit $$status

clean:
	rm -rf build

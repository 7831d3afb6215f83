# =============================================================================
# Makefile    Layout primitives and band-pass filter flow
# =============================================================================

PDK_ROOT ?= /opt/pdk
PDK      ?= sky130A
MAGICRC  := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
MAGIC    := magic -dnull -noconsole -rcfile $(MAGICRC)
CONFIGS  := signoff/primitives.toml

LIBRARY  := $(wildcard layout/primitives/*.tcl)

export PDK_ROOT PDK

# -----------------------------------------------------------------------------
# Build
# -----------------------------------------------------------------------------

.PHONY: all layout netlist bench sizing config datasheet drc lvs signoff summary unit test clean

all: layout bench sizing signoff summary

layout: build/layout.stamp

netlist: build/layout.stamp

build/layout.stamp: $(LIBRARY) layout/build.tcl layout/sweep.tcl
	@mkdir -p build
	$(MAGIC) layout/build.tcl < /dev/null > build/layout.out 2>&1 || { cat build/layout.out; exit 1; }
	@grep '^build' build/layout.out
	@touch $@

BENCHES  := mirror pair capacitor

bench: $(BENCHES:%=build/bench/%.spice)

build/bench/%.spice: benches/%.tcl layout/sweep.tcl $(LIBRARY)
	tclsh $< $@

# gm/ID tables of every device type at every corner of the band-pass table
sizing: build/gmid/tables.stamp

build/gmid/tables.stamp: sizing/gmid.tcl
	@mkdir -p build/gmid
	tclsh sizing/gmid.tcl build/gmid > build/gmid/run.out 2>&1 || { cat build/gmid/run.out; exit 1; }
	@touch $@

config:
	tclsh layout/config.tcl > signoff/primitives.toml

# -----------------------------------------------------------------------------
# Sign-off
# -----------------------------------------------------------------------------

# Every configuration is run whole; the verdict is its last line.
signoff: layout bench
	@status=0; for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    signoff run $$config > build/signoff-$$name.txt 2>&1 || status=1; \
	    cat build/signoff-$$name.txt; \
	done; exit $$status

# Tables of doc/primitives_results.rst from the last whole sign-off run
datasheet:
	@run="signoff run signoff/primitives.toml on commit $$(git rev-parse --short HEAD)"; \
	test -z "$$(git status --porcelain)" || run="$$run with uncommitted changes"; \
	tclsh doc/datasheet.tcl "$$run" > build/primitives_results.rst && \
	mv build/primitives_results.rst doc/primitives_results.rst

drc lvs: layout bench
	@for config in $(CONFIGS); do signoff run $$config --only $@ || exit 1; done

summary:
	@for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    tail -n 1 build/signoff-$$name.txt 2>/dev/null || echo "$$name: not run"; \
	done
	@echo "Open rows (signoff/pending):"
	@grep -v '^#' signoff/pending | grep -v '^$$' | sed 's/^/  /'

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

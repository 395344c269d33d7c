# ==============================================================================
#  Makefile  Build, simulate and check rigel-drive
# ==============================================================================

SHELL    := bash
PYTHON   ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIG   := signoff/rigel_drive.toml

export XSCHEM_USER_LIBRARY_PATH := $(CURDIR)/cells

CELLS    := rigel_bias rigel_input_match rigel_driver rigel_output_stage rigel_balun
NETLISTS := $(CELLS:%=build/netlist/%.spice)
BENCHES  := sparam power balun inductor system transitions powerdown quiescent bias_loop driver

PROBES   := build/probes/power.spice build/probes/transitions.spice

.PHONY: all netlists rtl probes results check clean

all: results

# ------------------------------------------------------------------------------
#  Netlists and RTL
# ------------------------------------------------------------------------------

netlists: $(NETLISTS)

# xschem comments out the top cell's .subckt lines, so they are restored here.
build/netlist/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) -o $(@D) $<
	sed -i -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $@
	grep -q '^\.subckt $*' $@

# Save lists of every npn13G2 terminal, for the stress figures
probes: $(PROBES)

build/probes/%.spice: benches/%.sp $(NETLISTS) spice/rigel_drive.spice rigel/probes.py rigel/netlist.py
	$(PYTHON) -m rigel.probes $< $@

rtl: build/rtl/rigel_sequencer.vvp

build/rtl/rigel_sequencer.vvp: rtl/rigel_sequencer.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $<

# ------------------------------------------------------------------------------
#  Drawn core
# ------------------------------------------------------------------------------

KLAYOUT_TECH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
MAGICRC      := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout
layout: build/layout/rigel_devices.gds build/layout/rigel_output_stage.gds

build/layout/rigel_devices.gds: layout/devices.py
	KLAYOUT_PATH=$(KLAYOUT_TECH) klayout -zz -r $<

# Magic reads a stale .mag in the working folder before the GDS, so none may exist
build/layout/rigel_output_stage.gds: layout/rigel_output_stage.tcl layout/paint.tcl build/layout/rigel_devices.gds
	@if ls *.mag >/dev/null 2>&1; then echo "stray .mag files in $(CURDIR)"; exit 1; fi
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null
	test -s $@

# ------------------------------------------------------------------------------
#  Typical-corner results
# ------------------------------------------------------------------------------

# signoff sim exits non-zero while a row is missed, after printing every figure
results: netlists rtl probes
	signoff sim $(CONFIG) $(BENCHES) --corner tt --samples 0 --out build/results; \
	    status=$$?; cat build/results/spec/table.md; exit $$status

# ------------------------------------------------------------------------------
#  Test command
# ------------------------------------------------------------------------------

check: netlists rtl probes
	$(PYTHON) -m pytest -q tests
	signoff run $(CONFIG)
	@echo "Pending items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build

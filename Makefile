# euphony-phase build and runs
SHELL := /bin/bash
CELLS := miller_opamp loop_ota gain_ota mos_resistor resistor_servo gm_bias \
         trim_dac gain_mirror comparator release clock_gate
CONFIG := signoff/euphony.toml
CORNER ?= tt
PYTHON ?= python3
XSCHEM_HOME := $(CURDIR)/build/xschem_home

NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: netlist typ corners mc trim check clean

netlist: $(NETLISTS)

# xschem wants a writable ~/.xschem, so it gets one under build/
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem -n -s -q -x --tcl 'set undo_type memory' \
	  --rcfile xschem/xschemrc -o build/netlist $<
	@test -s $@

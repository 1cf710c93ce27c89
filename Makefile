# euphony-phase build and runs
SHELL := /bin/bash
CELLS := miller_opamp loop_ota gain_ota mos_resistor resistor_servo gm_bias amp_control \
         trim_dac gain_mirror comparator release clock_gate
CONFIGS := $(wildcard signoff/*.toml)
CONFIG := signoff/euphony.toml
CORNER ?= tt
SAMPLES ?= 20
VENV := build/venv
XSCHEM_HOME := $(CURDIR)/build/xschem_home

NETLISTS := $(CELLS:%=build/netlist/%.spice)

CROSSINGS := ss_cold_high_vdd ff_hot_low_vdd ss_cold_low_rc ff_hot_high_rc
CROSSING_BENCHES := section_loop servo_loop bias_startup powerdown comparator opamp_loaded section_gain inphase_loop osc trim

.PHONY: netlist layout core typ corners mc trim model model-curves model-held testmode datasheet heavy crossings logic flow test check clean

netlist: $(NETLISTS)

# xschem wants a writable ~/.xschem, so it gets one under build/
build/netlist/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/netlist $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem -n -s -q -x --tcl 'set undo_type memory' \
	  --rcfile xschem/xschemrc -o build/netlist $<
	@test -s $@

# drawn core: the script is the source, nothing drawn is committed
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CORE_LEAVES := miller_opamp loop_ota gain_ota mos_resistor amp_control
BIAS_BLOCKS := gain_mirror gm_bias trim_dac resistor_servo release comparator clock_gate amp_control

layout: build/layout/core.mag

build/layout/core.mag: layout/core.tcl
	@mkdir -p build/layout
	$(MAGIC) layout/core.tcl > build/layout.log 2>&1 || (tail -20 build/layout.log; exit 1)
	@test -s $@

# xschem writes a leaf as a top level with its .subckt lines commented out
SUBCKT = sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d'

# the core's whole hierarchy for LVS, without the estimated wire loads
build/core/core.spice: $(CORE_LEAVES:%=build/netlist/%.spice) spice/section.spice spice/core.spice
	@mkdir -p build/core
	(for cell in $(CORE_LEAVES); do $(SUBCKT) build/netlist/$$cell.spice; done; \
	 grep -v '^Cwire' spice/section.spice; grep -v '^Cwire' spice/core.spice) > $@

# the blocks around the core, as schematic, for the core's own bench
build/core/blocks.spice: $(BIAS_BLOCKS:%=build/netlist/%.spice)
	@mkdir -p build/core
	(for cell in $(BIAS_BLOCKS); do $(SUBCKT) build/netlist/$$cell.spice; done) > $@

core: netlist layout build/core/core.spice build/core/blocks.spice
	signoff run signoff/core.toml
	signoff sim $(CONFIG) osc --corner tt --samples 0
	signoff sim $(CONFIG) trim --corner tt

typ: netlist layout build/core/core.spice
	signoff sim $(CONFIG) osc --corner tt --samples 0

corners: netlist layout build/core/core.spice
	signoff sim $(CONFIG) osc --samples 0

# the mismatch samples at one corner: tt in CI, any other outside it (make mc CORNER=ss_cold)
MC_JOBS ?= 3
mc: netlist layout build/core/core.spice build/core/blocks.spice
	signoff sim $(CONFIG) osc --corner $(CORNER) --samples $(SAMPLES) -j $(MC_JOBS) --out build/mc/$(CORNER)

trim: netlist layout build/core/core.spice
	signoff sim $(CONFIG) trim --corner $(CORNER)

# the model at one corner: its parameters, then the frequency of every code
MODEL_JOBS ?= 4
model: netlist layout build/core/core.spice
	EUPHONY_MODEL_CODES=all EUPHONY_MODEL_JOBS=$(MODEL_JOBS) \
	  signoff sim $(CONFIG) model --corner $(CORNER) --out build/model/$(CORNER)

# outside CI: the code curve of each process at 27 C and 1.8 V, where the tester trims,
# recorded in doc/model_codes.csv. The mid code's own row misses away from tt, so a
# non-zero exit is reported and the gathering checks that every code was written.
CURVE_CORNERS := ss_hot tt ff_hot
model-curves: netlist layout build/core/core.spice
	@for corner in $(CURVE_CORNERS); do \
	  EUPHONY_MODEL_AT=27,1.8 EUPHONY_MODEL_CODES=all EUPHONY_MODEL_JOBS=$(MODEL_JOBS) \
	    signoff sim $(CONFIG) model --corner $$corner --out build/model_curves/$$corner \
	    > build/model_curves.$$corner.log 2>&1 \
	    || echo "model-curves: $$corner exited non-zero (a row missed at that corner, or a failed run)"; \
	done
	python3 bench/model_curves.py codes build/model_curves $(CURVE_CORNERS) > doc/model_codes.csv

# outside CI: the trimmed code of each process over temperature and supply, recorded in
# doc/model_held.csv
model-held: netlist layout build/core/core.spice doc/model_codes.csv
	@for corner in $(CURVE_CORNERS); do \
	  EUPHONY_MODEL_HELD=1 EUPHONY_MODEL_JOBS=$(MODEL_JOBS) \
	    signoff sim $(CONFIG) model --corner $$corner --out build/model_held/$$corner \
	    > build/model_held.$$corner.log 2>&1 \
	    || echo "model-held: $$corner exited non-zero (a row missed at that corner, or a failed run)"; \
	done
	python3 bench/model_curves.py held build/model_held $(CURVE_CORNERS) > doc/model_held.csv

# the counter for d_cosim, behind its one input and one output vector
COUNTER_VVP := build/testmode/counter.vvp

$(COUNTER_VVP): bench/testmode_counter.sv rtl/freq_counter.sv
	@mkdir -p build/testmode
	iverilog -g2012 -Wall -Wno-timescale -o $@ $^

testmode: netlist layout build/core/core.spice build/core/blocks.spice $(COUNTER_VVP)
	signoff sim $(CONFIG) testmode --corner tt --out build/run_tm

# curves and rows table from the last sign-off run, or from RUN
RUN ?= build/signoff/euphony
MODEL_CODES ?= doc/model_codes.csv
MODEL_HELD ?= doc/model_held.csv
DATASHEET_FLAGS ?=

datasheet: $(VENV)/bin/pytest
	$(VENV)/bin/python doc/datasheet.py --run $(RUN) --model-codes $(MODEL_CODES) --model-held $(MODEL_HELD) \
	  $(DATASHEET_FLAGS)

# outside CI: the osc bench at tt with twice the coil-driver load, for the datasheet
heavy: netlist layout build/core/core.spice build/core/blocks.spice
	signoff sim bench/heavy.toml osc_heavy --corner tt --samples 0 --out build/run_heavy

# outside CI: a failed or missed run is recorded, not fatal; the four crossings run side by side
crossings: netlist layout build/core/core.spice build/core/blocks.spice build/counter/freq_counter.spice
	@for corner in $(CROSSINGS); do \
	  (signoff sim bench/crossings.toml $(CROSSING_BENCHES) --corner $$corner --samples 0 -j 2 \
	    --out build/crossings/$$corner > build/crossings.$$corner.log 2>&1 \
	    || echo "crossings: $$corner exited non-zero (a missed row or a failed run), see build/crossings.$$corner.log") & \
	done; wait
	python3 bench/crossings_table.py build/crossings > doc/crossings.md

# its gate netlist on the kit's standard cells, for the gate-level benches and the powerdown deck
build/counter/freq_counter.spice: rtl/freq_counter.sv flow/counter_netlist.tcl flow/counter_spice.py
	@mkdir -p build/counter
	yosys -q -l build/counter/yosys.log -c flow/counter_netlist.tcl -- \
	  build/counter/freq_counter.json build/counter/freq_counter_gates.v
	python3 flow/counter_spice.py --include-kit build/counter/freq_counter.json $@

COUNTER := build/counter/freq_counter.spice

logic: $(COUNTER)
	signoff sim $(CONFIG) logic --corner tt

flow:
	signoff sim $(CONFIG) flow --corner tt

$(VENV)/bin/pytest:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet pytest numpy matplotlib

test: $(VENV)/bin/pytest
	$(VENV)/bin/python -m pytest -q tests

# the project's whole check: measurement tests, then sign-off of every configuration
check: test netlist layout build/core/core.spice build/core/blocks.spice $(COUNTER) $(COUNTER_VVP)
	@for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done
	@echo "== pending"; cat signoff/pending

clean:
	rm -rf build

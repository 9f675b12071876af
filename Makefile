# ----------------------------------------------------------------------------
# Makefile  COMREL build, simulation and tests
# ----------------------------------------------------------------------------

PDK_ROOT   ?= /opt/pdk
PDK        ?= sky130A
PYTHON     ?= python3
SC_HD      := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd
LIBERTY    := $(SC_HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
BUILD      := build
CONFIGS    := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

export TMPDIR := /tmp
export PDK_ROOT

.PHONY: all logic logic-bench layout sim test unit signoff blocks comp-sweep divider-corners trim-rext \
        match-steps crossings slow-ramp ptat-sweep flow mismatch datasheet-plots clean

all: logic

# ---------------------------------------------------------------- logic
$(BUILD)/logic/trim_ctrl_syn.v: rtl/trim_ctrl.sv scripts/synth.tcl
	mkdir -p $(BUILD)/logic
	LIBERTY=$(LIBERTY) NETLIST=$@ yosys -q -l $(BUILD)/logic/synth.log -c scripts/synth.tcl

$(BUILD)/logic/trim_logic: $(BUILD)/logic/trim_ctrl_syn.v rtl/trim_logic.v
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -s trim_logic -o $@ \
	  rtl/trim_logic.v $< $(SC_HD)/verilog/primitives.v $(SC_HD)/verilog/sky130_fd_sc_hd.v

logic: $(BUILD)/logic/trim_logic

logic-bench:
	$(PYTHON) -m comrel.logic

circuits/array.spice: scripts/gen_array.py
	$(PYTHON) scripts/gen_array.py $@

# ---------------------------------------------------------------- layout
# Magic reports a script error in its log and still exits 0.
MAGIC      := magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

layout: $(BUILD)/layout/array.gds doc/figures/array_layout.png

$(BUILD)/layout/array.gds: layout/array.tcl
	mkdir -p $(BUILD)/layout
	rm -f $@
	cd $(BUILD)/layout && ARRAY_GDS=array.gds $(MAGIC) $(CURDIR)/layout/array.tcl > magic.log 2>&1
	! grep -q "^Error" $(BUILD)/layout/magic.log
	test -s $@

doc/figures/array_layout.png: $(BUILD)/layout/array.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py $< $@

# ---------------------------------------------------------------- flow
flow:
	$(PYTHON) -m comrel.flow

# ---------------------------------------------------------------- model
# Writes model/mismatch.csv, the sigmas of the model's yield; committed.
mismatch: logic layout
	$(PYTHON) scripts/mismatch.py

# ---------------------------------------------------------------- simulation
sim: logic
	$(PYTHON) scripts/sim.py --plot doc/figures/clock_tt.png

# Trims at three corners, then runs the macro over temperature and supply.
datasheet-plots: logic
	$(PYTHON) scripts/datasheet_plots.py

# ---------------------------------------------------------------- tests
unit:
	$(PYTHON) -m pytest -q tests

signoff: logic layout
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

test: logic unit signoff

# ---------------------------------------------------------------- block sweeps
# Records outside CI; each writes its table under build/sweeps.
comp-sweep:
	$(PYTHON) scripts/sweep.py comp

divider-corners:
	$(PYTHON) scripts/sweep.py divider

ptat-sweep:
	$(PYTHON) scripts/sweep.py ptat

.PHONY: bias-sweep
bias-sweep:
	$(PYTHON) scripts/sweep.py bias

trim-rext: logic
	$(PYTHON) scripts/sweep.py trim-rext

match-steps:
	$(PYTHON) scripts/sweep.py match-steps

crossings: logic
	$(PYTHON) scripts/sweep.py crossings

slow-ramp: logic
	$(PYTHON) scripts/sweep.py slow-ramp

clean:
	rm -rf $(BUILD)

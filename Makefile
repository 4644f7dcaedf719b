SIGNOFF ?= signoff
BASE_PYTHON ?= python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
# the neuron last, so that make check ends in the neuron's sign-off state
CONFIGS := $(filter-out %.limits.toml signoff/lewleak.toml,$(wildcard signoff/*.toml)) signoff/lewleak.toml
NEURON_RUN := build/signoff/lewleak.sim.pulse_train/spec/pulse_train/tt

# the kit and the flow where this machine's image keeps them, unless the environment names others
export PDK_ROOT ?= /opt/pdk
export FLOW_HOME ?= /opt/orfs/flow

# benches are started by signoff as python3, so the project's environment comes first
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all venv ctrl neuron test check crossings clean layout rules layout-plot datasheet logic flow curves

all: neuron

# the packages that the project imports
venv: $(VENV)/ready

$(VENV)/ready:
	$(BASE_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check numpy scipy matplotlib pytest klayout
	touch $@

ctrl: build/ctrl/lewleak_ctrl.sp

build/ctrl/lewleak_ctrl.sp: rtl/lewleak_ctrl.sv flow/ctrl_netlist.py $(VENV)/ready
	$(PYTHON) flow/ctrl_netlist.py

# whole neuron at typical, and its waveform; signoff reads the drawn core, so the layout comes first
neuron: ctrl layout
	$(SIGNOFF) sim signoff/lewleak.toml pulse_train --corner tt
	$(PYTHON) -m lewleak.plot $(NEURON_RUN)/train.dat build/plots/neuron_tt.png

# control logic testbench and flow; signoff reads every cell's netlist, so ctrl comes first
logic: ctrl layout
	$(SIGNOFF) sim signoff/lewleak.toml logic_bench

flow: ctrl layout
	$(SIGNOFF) sim signoff/lewleak.toml logic_flow

test: venv
	$(PYTHON) -m pytest -q tests

check: ctrl test layout rules
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

# the drawn core, its two kit rules measured by the project's own script, and its picture
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
CORE_GDS := build/layout/lewleak_core.gds

layout: $(CORE_GDS)

$(CORE_GDS): layout/lewleak_core.py $(wildcard circuits/lewleak_*.sp)
	$(KLAYOUT) -r layout/lewleak_core.py

rules: $(CORE_GDS) venv
	$(PYTHON) layout/rules.py $(CORE_GDS)

layout-plot: $(CORE_GDS)
	$(KLAYOUT) -r layout/plot.py

# one-off runs outside CI (doc/one_off_runs.rst): each block's shortest bench at every crossing,
# and the gate headroom
CROSSING_BENCHES := mirror_dc input_charge reset_switch comparator_decide ctrl_sequence leak_dc servo_loop servo_startup
CROSSINGS = $(shell sed -n 's/^name = "\([sf][sf]_[^"]*\)"$$/\1/p' benches/crossings.toml | paste -sd, -)

crossings: ctrl
	mkdir -p build/crossings
	for bench in $(CROSSING_BENCHES); do \
		$(SIGNOFF) sim benches/crossings.toml $$bench -j 3 --corner $(CROSSINGS) --out build/crossings/$$bench \
			> build/crossings/$$bench.txt 2>&1; \
	done
	$(SIGNOFF) sim benches/crossings.toml vg_sweep -j 2 --corner ss_1v08_125_bcs,ss_1v08_125_wcs --out build/crossings/vg_sweep

# the datasheet's plots and its characteristics table, from the run folder of a make check
RUN ?= build/signoff/lewleak

datasheet: $(VENV)/ready
	$(PYTHON) -m lewleak.datasheet $(RUN) $(if $(RUN_LABEL),--label "$(RUN_LABEL)")

# the model's records too long for CI, from the parameters of the model_params run at typical
PARAMS_RUN := build/signoff/lewleak.sim.model_params/spec/model_params/tt

curves: ctrl layout venv
	$(SIGNOFF) sim signoff/lewleak.toml model_params --corner tt
	$(PYTHON) -m lewleak.curves $(PARAMS_RUN)/model_params.json doc/plots

clean:
	rm -rf build

SIGNOFF ?= signoff
BASE_PYTHON ?= python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
NEURON_RUN := build/signoff/lewleak.sim.pulse_train/spec/pulse_train/tt

# benches are started by signoff as python3, so the project's environment comes first
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all venv ctrl neuron test check crossings clean layout rules layout-plot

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

# whole neuron at typical, and its waveform
neuron: ctrl
	$(SIGNOFF) sim signoff/lewleak.toml pulse_train --corner tt
	$(PYTHON) -m lewleak.plot $(NEURON_RUN)/train.dat build/plots/neuron_tt.png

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

# one-off runs outside CI (doc/one_off_runs.rst)
crossings: ctrl
	$(SIGNOFF) sim benches/crossings.toml vg_sweep --corner ss_hot_low_bcs --out build/crossings/vg_bcs
	$(SIGNOFF) sim benches/crossings.toml vg_sweep --corner ss_hot_low_wcs --out build/crossings/vg_wcs
	$(SIGNOFF) sim benches/crossings.toml leak_dc --corner ff_cold_wcs --out build/crossings/leak_ff_cold
	$(SIGNOFF) sim benches/crossings.toml tau_codes --corner tt --samples 10 --out build/crossings/tau_mismatch

clean:
	rm -rf build

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
NEURON_RUN := build/signoff/lewleak.sim.pulse_train/spec/pulse_train/tt

.PHONY: all ctrl neuron test check clean

all: neuron

ctrl: build/ctrl/lewleak_ctrl.sp

build/ctrl/lewleak_ctrl.sp: rtl/lewleak_ctrl.sv flow/ctrl_netlist.py
	$(PYTHON) flow/ctrl_netlist.py

# whole neuron at typical, 20 us of the pulse train, and its waveform
neuron: ctrl
	$(SIGNOFF) sim signoff/lewleak.toml pulse_train --corner tt
	$(PYTHON) -m lewleak.plot $(NEURON_RUN)/train.dat build/plots/neuron_tt.png

test:
	$(PYTHON) -m pytest -q tests

check: ctrl test
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

clean:
	rm -rf build

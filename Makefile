PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
NEURON_RUN := build/signoff/lewleak.sim.pulse_train/spec/pulse_train/tt

.PHONY: all ctrl neuron test check crossings clean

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

# one-off runs outside CI: gate headroom, spread at the fast cold crossing, code error over mismatch
crossings: ctrl
	$(SIGNOFF) sim benches/crossings.toml vg_sweep --corner ss_hot_low_bcs --out build/crossings/vg_bcs
	$(SIGNOFF) sim benches/crossings.toml vg_sweep --corner ss_hot_low_wcs --out build/crossings/vg_wcs
	$(SIGNOFF) sim benches/crossings.toml leak_dc --corner ff_cold_wcs --out build/crossings/leak_ff_cold
	$(SIGNOFF) sim benches/crossings.toml tau_codes --corner tt --samples 10 --out build/crossings/tau_mismatch

clean:
	rm -rf build

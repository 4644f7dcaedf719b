# Lewleak

Lewleak is a leaky integrate-and-fire neuron for IHP SG13G2 (sg13_lv devices, 1.08 to 1.32 V).
Its membrane leaks through triode NMOS units whose shared gate is set by a replica servo, so that
eight copies of the unit carry exactly the current of an rppd resistor at 50 mV. The time constant
then follows the resistor's 170 ppm/K instead of a subthreshold current, and stays at 8 us / n
(n = 1 to 8 connected units) over −40 to 125 °C. A six-bit trim of the membrane capacitance,
chosen once per die at 27 °C, takes out the process spread of the resistor and the capacitor and
the servo's lock error, so that the 1 to 8 us range holds on every die. Input pulses add about
20 fC each, a clocked comparator fires the neuron at the threshold, and the control logic resets
the membrane to rest. rst_n is released through a two-flop synchroniser, so it can rise at any
phase of the clock.

```
            iref ──► MIRROR BANK ──┬── 1 uA ─────────────────────► INPUT STAGE ◄── in (20 ns pulse)
                                   ├── servo bias ──┐                   │ 20 fC per pulse
                                   └── preamp tail ─┼──────┐            ▼
  vtop ─┬─ R_ref ─ M ─ REPLICA (8 units) ─ vrest    │      │   ┌──── vmem ── C_mem + TRIM (trim[5:0]) ── vss
        └─ R_div ─ R_div ─ vrest                    │      │   │      │
              mid ──► SERVO AMP ◄── M               │      │   │   LEAK ARRAY (8 units, gate-switched) ── vrest
                        └───────── vg ──────────────┼──────┼───┘      ▲ code[2:0]
                                                    │      ▼
  vth ─────────────────────────────────────────────►  PREAMP + LATCH ◄── clk 50 MHz
                                                           │ cmp
                                          rst_n ──► CONTROL LOGIC ──► spike
                                                           │ mem_rst
                                                     RESET SWITCH (vmem to vrest)
```

## Results

The figures come from the `make check` run of 26c261f in a clean clone (doc/ci_time.rst), except
model_agreement at tt and slow_cold, from `signoff sim` on 6c048fe with the same circuits and
benches, and the rows named below. The
leak array, replica, servo amplifier, comparator, trim and C_mem (lewleak_core) are simulated from
the netlist extracted from their drawn layout, and the mirror bank, input stage, reset switch and
control logic from their schematics. The code-2 pulse train's rows come from `signoff sim` on
446a73d, which gave the train its present step control (design note "Step control of the code-2
pulse train"). A dash marks a
row that the specification holds at typical only. The trimmed figures are at the trim code that
tau_trim chose at 27 °C for each corner (29,
11 and 53).

| Row | Limit | tt | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| τ at code 1, default trim | ≥ 8 us | 8.06 us | – | – | tau_codes |
| τ at code 8, default trim | ≤ 1 us | 0.954 us | – | – | tau_codes |
| code error, default trim | ≤ 10 % | 5.25 % | 8.24 % | 2.49 % | tau_codes |
| τ at code 1 after trim (own row) | 8.0 to 8.3 us | 8.13 us | 8.10 us | 8.10 us | tau_trim |
| τ at code 8 after trim (own row) | ≤ 1 us | 0.963 us | 0.918 us | 0.993 us | tau_trim |
| code error after trim (own row) | ≤ 10 % | 5.21 % | 9.40 % | 1.96 % | tau_trim |
| τ(1) and τ(8) after trim, 30 samples at tt (own rows) | 8.0 to 8.3 us, ≤ 1 us | 8.08 to 8.19 us, 0.946 to 0.983 us | – | – | tau_trim |
| worst code error after trim, 30 samples (own row) | ≤ 10 % | 7.46 % | – | – | tau_trim |
| untrimmed τ(1) σ/mean, 30 samples (own row) | ≤ 3 % | 3.01 % (unmet, pending) | – | – | tau_trim |
| τ drift, −40 to 125 °C | ≤ 15 % (stretch 8 %) | 0.51 % | 0.79 % | 0.25 % | tau_drift |
| τ drift at trim 63 (own row) | ≤ 15 % | – | – | 0.56 % | tau_drift_top_trim |
| conductance spread from rest | ≤ 35 % | 22.0 % | 32.0 % | 12.7 % | leak_dc |
| comparator offset σ, 30 samples | ≤ 5 mV | 0.95 mV | – | – | comparator_offset |
| law error at code 2 | ≤ 25 % | 0.06 % | (6.81 %) | (5.78 %) | pulse_train |
| inter-spike interval | ratio 0.7 to 1.3 | 1.310 us | 1.400 us | 1.235 us | pulse_train |
| spikes in the window, missed resets, stray events | ≥ 8, 0, 0 | 9, 0, 0 | 8, 0, 0 | 9, 0, 0 | pulse_train |
| law error at code 8, 20 MHz input (own row) | ≤ 3 % | 6.23 % (unmet, pending) | – | – | pulse_train_code8 |
| pulse train's accepted time points (own row) | ≤ 50000 | 39793 | 38681 | 39250 | pulse_train |
| static power | ≤ 50 uW (goal 20 uW at tt) | 22.9 uW | 18.8 uW | 31.3 uW | static_power |
| servo phase margin | ≥ 45 ° | 66.1 ° | 55.9 ° | 74.8 ° | servo_loop |
| servo crossover (own row, held at fast_hot) | ≥ 50 kHz | 140 kHz | 266 kHz | 59.8 kHz | servo_loop |
| servo start-up from vg = 0 | ≤ 20 us | 7.61 us | 7.48 us | 6.92 us | servo_startup |
| model spike count (aim 3 %) | ≤ 10 % | 0 % | 0 % | 8.33 % | model_agreement |
| model spike time, median and worst offset (own rows) | ≤ 8, ≤ 17 cycles | 1.0, 9.0 cycles | 5.0, 7.0 cycles | 7.0, 18.0 cycles (worst unmet, pending) | model_agreement |
| logic testbench failures, reset unknowns | 0, 0 | 0, 0 | – | – | logic_bench |

The lower servo gate of the review's finding on headroom is not built yet (signoff/pending): at
ss, 1.08 V, 125 °C with low-resistance passives the servo's loop gain is 21.7 dB and its crossover
37.7 kHz. The signed-off state is the last line of `signoff run`, and only SIGNOFF PASS is signed
off. In the `.ci/run` of 262dbf6 the drawn core's configuration ended in SIGNOFF PASS and the
neuron's in SIGNOFF OPEN. The neuron's cannot end in SIGNOFF PASS while the rows marked unmet above
and the lower servo gate stand on signoff/pending (doc/open_rows.rst gives the attempts on each).

The membrane under the standard pulse train at tt, on the core extracted, drawn by `python3 -m
lewleak.plot` from the train.dat of the same run. The input runs from 50 ns, and rst_n is
released at 0.5 us:

![vmem, spike and mem_rst at tt](doc/plots/neuron_tt.png)

The datasheet (doc/datasheet.rst) gives the ports, operating conditions, the trim with its table
and procedure, every block's figures over the three corners, the mismatch statistics, noise
estimates and energy per spike. The behavioural model and its agreement with the transistors are
described in doc/model.rst, the one-off runs at the 32 crossings of the specification's ranges in
doc/one_off_runs.rst, the review findings with their runs in doc/design_review.rst, the attempts
on every row still on signoff/pending in doc/open_rows.rst, and the wall and CPU time of `make
check` in doc/ci_time.rst.

## Commands

| Command | What it does |
|---|---|
| `make` | builds the Python environment, the logic's netlist and the core's layout, runs the neuron at tt and writes build/plots/neuron_tt.png |
| `make check` | the unit tests, the core's layout and rules, and `signoff run` on every configuration (the test command) |
| `make layout` | build/layout/lewleak_core.gds |
| `make rules` | the core's LU.b and wide-line spacing, measured by layout/rules.py |
| `make layout-plot` | doc/plots/lewleak_core_layout.png from the GDS |
| `make logic` | the logic's testbench and reset test in Icarus |
| `make flow` | the logic through the stock OpenROAD flow |
| `make crossings` | each block's shortest bench at the 32 crossings, outside CI (doc/one_off_runs.rst) |
| `make curves` | the model's rate and interval curves from a model_params run at tt |
| `make datasheet` | the datasheet's plots and characteristics table from a `make check` run folder (RUN=) |

`.ci/run` runs `make check` in a clean clone after installing what it uses.

## Files

| Path | Contents |
|---|---|
| circuits/ | one hand-written subcircuit a block; lewleak_neuron.sp is the top |
| rtl/ | the control logic (lewleak_ctrl.sv) and its two testbenches |
| flow/ | the logic's netlist script and its OpenROAD flow (config.mk, SDC, logic_flow.py) |
| benches/ | ngspice decks and Python command benches, tau_trim among them, and the configurations of the one-off runs (crossings.toml, gate_kick.toml, model_variants.toml) |
| lewleak/ | measurements, the ngspice driver, the stimulus, the behavioural model and its characterisation, and the datasheet's generator |
| layout/ | the core's layout script, its rule script and its picture's script |
| signoff/ | the sign-off configurations (lewleak.toml for the neuron, lewleak_core.toml for the drawn core), the locked limits and the pending list |
| tests/ | unit tests; tests/faults holds the planted faults, each a patch that `signoff run` applies to a copy |
| doc/ | the datasheet, the model's description, the design review, the open rows, CI time, one-off runs and the design notes (doc/notes/index.rst) |

## Tools

The project needs `signoff`, the sign-off command. Its last line gives the state, and only SIGNOFF
PASS is signed off. It also needs ngspice 45 with the kit's compiled models, KLayout, Yosys with
the IHP SG13G2 standard-cell Liberty, Icarus Verilog, OpenROAD with its stock flow (read from
`$FLOW_HOME`, /opt/orfs/flow when unset), GNU make and Python 3. The kit is read from
`$PDK_ROOT/ihp-sg13g2` (/opt/pdk when unset). The Makefile makes build/venv with the Python
packages that the project imports (numpy, scipy, matplotlib, pytest, klayout) and runs every
Python step with it.

## License

Lewleak is licensed under the Apache License 2.0 (LICENSE), the license of the IHP SG13G2 kit on
which it is built.

# Lewleak

Lewleak is a leaky integrate-and-fire neuron for IHP SG13G2 (sg13_lv devices, 1.08 to 1.32 V).
Its membrane leaks through triode NMOS units whose shared gate is set by a replica servo, so that
eight copies of the unit carry exactly the current of an rppd resistor at 50 mV. The time constant
then follows the resistor's 170 ppm/K instead of a subthreshold current, and stays at 8 us / n
(n = 1 to 8 connected units) over −40 to 125 °C. Input pulses add about 20 fC each, a clocked
comparator fires the neuron at the threshold, and the control logic resets the membrane to rest.

```
            iref ──► MIRROR BANK ──┬── 1 uA ─────────────────────► INPUT STAGE ◄── in (20 ns pulse)
                                   ├── servo bias ──┐                   │ 20 fC per pulse
                                   └── preamp tail ─┼──────┐            ▼
  vtop ─┬─ R_ref ─ M ─ REPLICA (8 units) ─ vrest    │      │   ┌──── vmem ── C_mem (2 pF total) ── vss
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

The figures come from the `make check` run of doc/ci_time.rst (`signoff run` on every
configuration, in a clean clone). The leak array, replica, servo amplifier, comparator and C_mem
(lewleak_core) are simulated from the netlist extracted from their drawn layout, with wiring
capacitance; the mirror bank, input stage, reset switch and control logic are simulated from
their schematics. The View column says which view
sets each figure. A dash marks a row that the specification holds at typical only.

| Row | Limit | tt | slow_cold | fast_hot | View | Bench |
|---|---|---|---|---|---|---|
| τ at code 1 | ≥ 8 us | 8.08 us | – | – | core extracted | tau_codes |
| τ at code 8 | ≤ 1 us | 0.992 us | – | – | core extracted | tau_codes |
| code error | ≤ 10 % | 1.76 % | 4.66 % | 0.99 % | core extracted | tau_codes |
| membrane capacitance | 2.0 pF | 2.03 pF | 2.21 pF | 1.86 pF | core extracted | tau_codes |
| worst rest offset over the codes | | −0.10 mV | −1.26 mV | +3.86 mV | core extracted | tau_codes |
| τ drift, −40 to 125 °C | ≤ 15 % (stretch 8 %) | 0.50 % | 1.61 % | 0.30 % | core extracted | tau_drift |
| conductance spread | ≤ 35 % | 20.9 % | 30.3 % | 11.9 % | core extracted | leak_dc |
| comparator offset σ, 30 samples | ≤ 5 mV | 0.88 mV | – | – | core extracted | comparator_offset |
| τ(1) σ/mean, 30 samples (own row) | ≤ 3 % | 2.91 % | – | – | core extracted | tau_codes |
| worst code error in any sample (own row) | ≤ 10 % | 3.94 % | – | – | core extracted | tau_codes |
| law error at code 2 | ≤ 25 % | 0.82 % | (6.81 %) | (8.26 %) | core extracted | pulse_train |
| inter-spike interval | ratio 0.7 to 1.3 | 1.300 us | 1.400 us (1.077) | 1.2025 us (0.925) | core extracted | pulse_train |
| spikes in the 12 us window, missed resets | ≥ 5, 0 | 9, 0 | 8, 0 | 9, 0 | core extracted | pulse_train |
| static power | ≤ 50 uW | 33.6 uW | – | – | core extracted | static_power |
| servo phase margin | ≥ 45 ° | 66.1 ° | 55.8 ° | 74.8 ° | core extracted | servo_loop |
| servo crossover (own row, held at fast_hot) | ≥ 50 kHz | 140 kHz | 266 kHz | 59.8 kHz | core extracted | servo_loop |
| servo start-up from vg = 0 | ≤ 20 us | 7.55 us | 7.49 us | 6.89 us | core extracted | servo_startup |
| core's leak at code 1 (own row, core alone) | 200 to 300 nS | 251 nS | 230 nS | 279 nS | core extracted | core_leak |
| model agreement | ≤ 10 % | not built | not built | not built | | model_agreement |

The block rows of the project's own configuration hold at all three corners: mirror error at most
0.84 % with 1.15 uA of bias overhead, input charge within 0.74 % of 20 fC with at least 6.57 GΩ
of output resistance and 0.17 fC of injection, reset switch at most 5.6 kΩ and 45.7 pA (all on
their schematics), preamp gain 10.96 to 17.96 and latch decision at most 4.19 ns at 1 mV (through
the extracted core), and one 20 ns spike per decision with a 200 ns shortest interval. The
one-off runs at the 32 crossings of the specification's ranges are in doc/one_off_runs.rst, and
the CPU time of each bench in doc/ci_time.rst. The drawn core passes the kit's DRC with zero
errors and LVS with 244 devices and 13 ports matched, and its extraction puts 1638 fF of wiring
capacitance into the netlist that the benches simulate.

The membrane under the standard pulse train at tt, on the core extracted, from a `signoff sim` run
of pulse_train at tt of this revision (the run that `make` makes, with the same 31138 accepted
time points as the `make check` run), drawn by `python3 -m lewleak.plot` from its train.dat:

![vmem, spike and mem_rst at tt](doc/plots/neuron_tt.png)

The signed-off state is the last line of `signoff run`. Only SIGNOFF PASS is signed off. The
configuration ends in SIGNOFF OPEN, because the rows in signoff/pending are not built yet: the
behavioural model (model_agreement), the logic testbench and flow (the logic rows), and the
input-charge and logic faults.

## Layout

The core (lewleak_core: leak array, replica with R_ref and the divider, servo amplifier, preamp,
StrongARM latch and C_mem) is drawn by layout/lewleak_core.py, a short klayout.db script that
places the kit's SG13_dev PCells one at a time and joins them with straight Metal1 to Metal5
paths. `make layout` writes build/layout/lewleak_core.gds (not committed). The core measures
113.9 x 300.0 um (34 184 um²).

- The array and replica units are interleaved with dummy units at the row ends, R_ref and the
  divider segments are interleaved, and the servo pair, the preamp pair and the latch's input pair
  are common-centroid.
- vmem keeps away from clk and the code lines; C_mem and the dummy caps sit over the devices.
- A guard ring of substrate ties surrounds the comparator. layout/rules.py measures the kit's
  LU.b rule (N+ within 20 um of a substrate tie) and the spacing beside wide lines on the drawn
  core: the worst N+ lies 14.21 um from a tie, and the tightest wide-line spacing clears its rule
  by 1.160 um (`make rules`).
- `signoff run signoff/lewleak_core.toml` runs the kit's DRC (zero errors) and LVS (match) on the
  core, simulates its extracted netlist in the row core_leak_conductance, and checks that the
  planted layout fault (a replica unit's gate wired to the array's switched gate,
  tests/faults/replica_gate_on_g0.patch) fails LVS.

![lewleak_core layout](doc/plots/lewleak_core_layout.png)

The picture is drawn from the GDS by `make layout-plot` (layout/plot.py).

## Ports

| Port | Direction | Use |
|---|---|---|
| vdd, vss | supply | 1.2 V (1.08 to 1.32 V) |
| iref | input | 1 uA into the pin |
| vrest | input | rest voltage, 0.2 V |
| vtop | input | vrest + 100 mV, the replica's reference |
| vth | input | threshold, 10 to 100 mV above rest |
| clk | input | 50 MHz |
| in | input | 20 ns pulses |
| code[2:0] | input | static, k = code connects n = k + 1 units, τ = 8 us / n |
| rst_n | input | low at power-up |
| spike | output | one clock cycle per spike |

## Files

| Path | Contents |
|---|---|
| circuits/ | one hand-written subcircuit a block, lewleak_neuron.sp is the top |
| rtl/lewleak_ctrl.sv | control logic, synthesised by flow/ctrl_netlist.py to kit cells |
| benches/ | ngspice decks and Python command benches |
| lewleak/ | measurements, the ngspice driver and the plot, with tests in tests/ |
| layout/ | the core's layout script, its rule script and its picture's script |
| signoff/ | the sign-off configurations (lewleak.toml for the neuron, lewleak_core.toml for the drawn core), the locked limits and the pending list |
| tests/faults/ | planted faults, each a patch applied to a copy by `signoff run` |
| doc/ | the design review table and notes on design failures and one-off runs |

## Tools and commands

The project needs `signoff` (the sign-off command, whose last line gives the state: only SIGNOFF
PASS is signed off), ngspice 45 with the kit's compiled models, KLayout, Yosys with the IHP SG13G2
standard-cell Liberty, GNU make, and Python 3. The kit is read from `$PDK_ROOT/ihp-sg13g2`. The
Makefile makes build/venv with the Python packages that the project imports (numpy, scipy,
matplotlib, pytest, klayout) and runs every Python step with it.

    make              # synthesise the logic, run the neuron at tt, write build/plots/neuron_tt.png
    make check        # the tests, the core's layout and rules, and signoff run on every configuration
    make layout       # build/layout/lewleak_core.gds
    make rules        # the core's LU.b and wide-line spacing, measured by layout/rules.py
    make layout-plot  # doc/plots/lewleak_core_layout.png from the GDS
    make crossings    # one-off runs outside CI (doc/one_off_runs.rst)

`make check` is the test command, and `.ci/run` runs it in a clean clone after installing what it
uses.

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
configuration, in a clean clone of ab94376). The leak array, replica, servo amplifier, comparator
and C_mem (lewleak_core) are simulated from the netlist extracted from their drawn layout, with
wiring capacitance. The mirror bank, input stage, reset switch and control logic are simulated
from their schematics, the logic as the kit's standard cells. The View column says which view sets
each figure. A dash marks a row that the specification holds at typical only.

| Row | Limit | tt | slow_cold | fast_hot | View | Bench |
|---|---|---|---|---|---|---|
| τ at code 1 | ≥ 8 us | 8.08 us | – | – | core extracted | tau_codes |
| τ at code 8 | ≤ 1 us | 0.992 us | – | – | core extracted | tau_codes |
| code error | ≤ 10 % | 1.78 % | 4.66 % | 0.99 % | core extracted | tau_codes |
| membrane capacitance | 2.0 pF | 2.03 pF | 2.21 pF | 1.86 pF | core extracted | tau_codes |
| worst rest offset over the codes | | −0.10 mV | −1.21 mV | +3.86 mV | core extracted | tau_codes |
| τ drift, −40 to 125 °C | ≤ 15 % (stretch 8 %) | 0.49 % | 1.59 % | 0.30 % | core extracted | tau_drift |
| conductance spread | ≤ 35 % | 20.9 % | 30.3 % | 11.9 % | core extracted | leak_dc |
| comparator offset σ, 30 samples | ≤ 5 mV | 0.88 mV | – | – | core extracted | comparator_offset |
| τ(1) σ/mean, 30 samples (own row) | ≤ 3 % | 2.91 % | – | – | core extracted | tau_codes |
| worst code error in any sample (own row) | ≤ 10 % | 3.94 % | – | – | core extracted | tau_codes |
| law error at code 2 | ≤ 25 % | 0.82 % | (6.89 %) | (5.78 %) | core extracted | pulse_train |
| inter-spike interval | ratio 0.7 to 1.3 | 1.300 us | 1.401 us (1.078) | 1.235 us (0.950) | core extracted | pulse_train |
| spikes in the window, missed resets | ≥ 5, 0 | 9, 0 | 8, 0 | 9, 0 | core extracted | pulse_train |
| membrane rise in reset, input running (own row) | ≤ 20 mV | 3.79 mV | 4.01 mV | 4.74 mV | core extracted | pulse_train |
| static power | ≤ 50 uW | 33.6 uW | – | – | core extracted | static_power |
| servo phase margin | ≥ 45 ° | 66.1 ° | 55.8 ° | 74.8 ° | core extracted | servo_loop |
| servo crossover (own row, held at fast_hot) | ≥ 50 kHz | 140 kHz | 266 kHz | 59.8 kHz | core extracted | servo_loop |
| servo start-up from vg = 0 | ≤ 20 us | 7.56 us | 7.49 us | 6.89 us | core extracted | servo_startup |
| core's leak at code 1 (own row, core alone) | 200 to 300 nS | 251 nS | 230 nS | 279 nS | core extracted | core_leak |
| model agreement (aim 3 %, a stretch row) | ≤ 10 % | 0 % | 7.69 % | 0 % | model against core extracted | model_agreement |
| logic testbench failures, reset unknowns | 0, 0 | 0, 0 | – | – | RTL in Icarus | logic_bench |
| logic routing, DRC and antenna violations | 0 | 0 | – | – | OpenROAD flow | logic_flow |
| logic setup and hold slack, slow Liberty corner, 5 % derate | ≥ 0 ns | 3.41, 0.391 ns | – | – | OpenROAD flow | logic_flow |
| logic setup and hold slack, fast Liberty corner, 5 % derate | ≥ 0 ns | 3.65, 0.128 ns | – | – | OpenROAD flow | logic_flow |

The block rows of the project's own configuration hold at all three corners: mirror error at most
0.84 % with 1.15 uA of bias overhead, input charge within 0.74 % of 20 fC with at least 6.57 GΩ of
output resistance and 0.17 fC of injection, reset switch at most 5.6 kΩ and 45.7 pA (all on their
schematics), preamp gain 10.96 to 17.96 and latch decision at most 4.19 ns at 1 mV (through the
extracted core), one 20 ns spike per decision with a 200 ns shortest interval, and mem_rst high
throughout reset. The behavioural model's parameters hold their own rows at every corner (charge
19.82 to 19.96 fC, conductance at code 3 689 to 834 nS, dead time 160 ns, trip offset 0.43 to 0.80
mV). The model misses its 3 % aim at slow_cold by one spike of 13. At slow_cold the pulse train's
waveform holds two spikes 3.3 ns after a falling clock edge, state jumps of the logic's flip-flops
across a long trapezoidal step, which move its mean interval by under 0.5 % and are printed by the
stretch row pulse_train_stray_events (design note "Logic state jumps in clocked runs"). The one-off
runs at the 32 crossings of the specification's ranges are in doc/one_off_runs.rst, and the CPU
time of each bench in doc/ci_time.rst. The drawn core passes the kit's DRC with zero errors and LVS
with 244 devices and 13 ports matched, and its extraction puts 1638 fF of wiring capacitance into
the netlist that the benches simulate.

The membrane under the standard pulse train at tt, on the core extracted, from a `signoff sim` run
of pulse_train at tt of 96437be (the run that `make` makes, with the same 32236 accepted time
points as the `make check` run), drawn by `python3 -m lewleak.plot` from its train.dat. The input
runs from 50 ns, and rst_n is released at 0.5 us:

![vmem, spike and mem_rst at tt](doc/plots/neuron_tt.png)

The signed-off state is the last line of `signoff run`. Only SIGNOFF PASS is signed off. In the
`make check` run both configurations ended in SIGNOFF PASS, and signoff/pending is empty.
`signoff run --release` on both configurations of 1373988 also ended in SIGNOFF PASS
(doc/ci_time.rst).

The datasheet (doc/datasheet.rst) gives the IP's ports, operating conditions, electrical
characteristics over the three corners, noise estimates and energy per spike. The behavioural
model and its agreement with the transistors are described in doc/model.rst.

## Behavioural model

lewleak/model.py integrates C dv/dt = −G(v) (v − v_rest) + I_offset + q Σ δ(t − t_k) between clock
edges, decides on each falling edge against the threshold plus the comparator's trip offset,
raises a one-cycle spike on the next rising edge and holds the membrane at rest for the dead time.
Its parameters come from block simulations of the neuron at the bench's own corner
(lewleak/characterise.py). model_params prints them, and model_agreement runs the model and the
transistor neuron on one seeded train of pulses whose rate steps between 5 and 12 MHz, at code 3
with the threshold 23 mV above rest. `make curves` draws the firing rate against the input rate
and the interval against the threshold from the parameters of a model_params run.

## Control logic

rtl/lewleak_ctrl.sv registers the comparator on the rising clock edge, raises spike for one cycle
and mem_rst for eight, and ignores the comparator while mem_rst is high and for one cycle after.
While rst_n is low it holds mem_rst high, so the membrane stays at rest. Its self-checking
testbench (rtl/lewleak_ctrl_tb.sv) checks every cycle against a reference model of the sequence
over directed cases and a seeded random sequence, and a reset test (rtl/lewleak_ctrl_reset_tb.sv)
checks every output and register for X or Z after reset. Both run in Icarus as logic_bench.
flow/logic_flow.py runs the kit's stock OpenROAD flow for sg13g2 on the logic with the 50 MHz
clock, a 5 % derate and the slow and fast Liberty corners, and reports violations and slacks as
logic_flow. Its DRC runs the kit's deck without the density rules (global Activ, GatPoly and
metal density over 800 um windows), which a 95 um block cannot meet and which the chip's fill
sets (doc/notes/logic_flow_density_rules.rst). The flow's own `make lvs` fails as installed and is
not used. The logic has no reset synchroniser, so rst_n must be released within 4 ns after a
rising clock edge, as the flow times it.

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
| rst_n | input | low at power-up, holds the membrane at rest, released within 4 ns after a rising clk edge |
| spike | output | one clock cycle per spike |

## Files

| Path | Contents |
|---|---|
| circuits/ | one hand-written subcircuit a block, lewleak_neuron.sp is the top |
| rtl/ | control logic (lewleak_ctrl.sv, synthesised by flow/ctrl_netlist.py to kit cells) and its two testbenches |
| flow/ | the logic's netlist script and its OpenROAD flow (config.mk, SDC, logic_flow.py) |
| benches/ | ngspice decks and Python command benches |
| lewleak/ | measurements, the ngspice driver, the behavioural model and its characterisation, and the datasheet's generator, with tests in tests/ |
| layout/ | the core's layout script, its rule script and its picture's script |
| signoff/ | the sign-off configurations (lewleak.toml for the neuron, lewleak_core.toml for the drawn core), the locked limits and the pending list |
| tests/faults/ | planted faults, each a patch applied to a copy by `signoff run` |
| doc/ | the datasheet, the model's description, the design review table, CI time, and notes on design failures and one-off runs |

## Tools and commands

The project needs `signoff` (the sign-off command, whose last line gives the state: only SIGNOFF
PASS is signed off), ngspice 45 with the kit's compiled models, KLayout, Yosys with the IHP SG13G2
standard-cell Liberty, Icarus Verilog, OpenROAD with its stock flow (read from `$FLOW_HOME`,
/opt/orfs/flow when unset), GNU make, and Python 3. The kit is read from `$PDK_ROOT/ihp-sg13g2`. The
Makefile makes build/venv with the Python packages that the project imports (numpy, scipy,
matplotlib, pytest, klayout) and runs every Python step with it.

    make              # synthesise the logic, run the neuron at tt, write build/plots/neuron_tt.png
    make check        # the tests, the core's layout and rules, and signoff run on every configuration
    make layout       # build/layout/lewleak_core.gds
    make rules        # the core's LU.b and wide-line spacing, measured by layout/rules.py
    make layout-plot  # doc/plots/lewleak_core_layout.png from the GDS
    make crossings    # one-off runs outside CI (doc/one_off_runs.rst)
    make logic        # the logic's testbench and reset test in Icarus
    make flow         # the logic through the stock OpenROAD flow
    make curves       # the model's rate and interval curves from a model_params run at tt
    make datasheet    # the datasheet's plots and characteristics from a make check run folder (RUN=)

`make check` is the test command, and `.ci/run` runs it in a clean clone after installing what it
uses.

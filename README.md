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

Every figure is from the schematic view (hand-written subcircuits, control logic as kit cells) of
this revision, made by `signoff sim signoff/lewleak.toml BENCH --corner CORNER`, and the whole
configuration is judged by `signoff run signoff/lewleak.toml`. A dash marks a row that the
specification holds at typical only.

| Row | Limit | tt | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| τ at code 1 | ≥ 8 us | 8.12 us | – | – | tau_codes |
| τ at code 8 | ≤ 1 us | 0.989 us | – | – | tau_codes |
| code error | ≤ 10 % | 2.59 % | 5.59 % | 0.94 % | tau_codes |
| membrane capacitance | 2.0 pF | 2.04 pF | 2.22 pF | 1.85 pF | tau_codes |
| rest offset at code 1 | | −0.08 mV | −1.15 mV | +3.89 mV | tau_codes |
| τ drift, −40 to 125 °C | ≤ 15 % (stretch 8 %) | 1.42 % | 1.14 % | 1.43 % | tau_drift |
| conductance spread | ≤ 35 % | 21.0 % | 30.4 % | 12.1 % | leak_dc |
| comparator offset σ, 30 samples | ≤ 5 mV | 0.88 mV | – | – | comparator_offset |
| law error at code 2 | ≤ 25 % | 0.82 % | (6.81 %) | (8.35 %) | pulse_train |
| inter-spike interval | ratio 0.7 to 1.3 | 1.300 us | 1.400 us (1.08) | 1.201 us (0.92) | pulse_train |
| spikes in 20 us, missed resets | ≥ 5, 0 | 15, 0 | 14, 0 | 16, 0 | pulse_train |
| static power | ≤ 50 uW | 28.3 uW | – | – | static_power |
| servo phase margin | ≥ 45 ° | 70.7 ° | 58.0 ° | 83.1 ° | servo_loop |
| servo crossover (own row) | ≥ 50 kHz | 155 kHz | 255 kHz | 68.7 kHz | servo_loop |
| servo start-up from vg = 0 | ≤ 20 us | 3.60 us | 3.84 us | 3.44 us | servo_startup |
| model agreement | ≤ 10 % | not built | not built | not built | model_agreement |

The block rows of the project's own configuration hold at all three corners: mirror error at most
0.84 % with 2.15 uA of bias overhead, input charge 19.85 to 19.98 fC with at least 6.6 GΩ of
output resistance and 0.17 fC of injection, reset switch at most 5.6 kΩ and 46 pA, preamp gain
10.9 to 18 and latch decision at most 1.95 ns at 1 mV, and one 20 ns spike per decision with a
200 ns shortest interval.

The membrane under the standard pulse train at tt, from the same pulse_train run
(doc/plots/neuron_tt.png, written by `python3 -m lewleak.plot` from the run's train.dat):

![vmem, spike and mem_rst at tt](doc/plots/neuron_tt.png)

The signed-off state is the last line of `signoff run`. Only SIGNOFF PASS is signed off. The
configuration now ends in SIGNOFF OPEN, because the rows in signoff/pending are not built yet:
the behavioural model, the logic testbench and flow, the drawn core and three planted faults.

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
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the design review table and notes on design failures and one-off runs |

## Tools and commands

The project needs `signoff` (the sign-off command), ngspice 45 with the kit's compiled models,
Yosys with the IHP SG13G2 standard-cell Liberty, GNU make, and Python 3 with numpy, scipy,
matplotlib and pytest. The kit is read from `$PDK_ROOT/ihp-sg13g2`.

    make          # synthesise the logic, run the neuron at tt, write build/plots/neuron_tt.png
    make check    # the tests and signoff run on every configuration in signoff/
    make crossings  # one-off runs outside CI (doc/one_off_runs.rst)

`make check` is the test command, and `.ci/run` runs it in a clean clone after installing what it
uses.

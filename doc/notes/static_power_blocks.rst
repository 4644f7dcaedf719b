Static power at the hot corner
==============================

The static power was first judged at typical only, where it read 33.6 uW. A copy of static_power
with each block's supply through its own 0 V source gave 50.9 uW at fast_hot, above the
specification's 50 uW. The control logic drew 18.0 uW of it, because every flip-flop was clocked
on every cycle while the neuron waited, and the preamp drew 10.7 uW, because its 4 uA bias diode
carried as much current as the tail that it mirrored.

Two changes were made. The logic's flip-flops now take their clock through the kit's clock-gating
cell (sg13g2_lgcp_1), enabled only while cmp is high or the hold-off count runs, so the waiting
neuron clocks one latch and one gate. The preamp's diode is a quarter of its tail (w = 2 um
against 8 um) and takes 1 uA from one mirror unit in place of four, so the tail keeps its 4 uA.
The flow times the gate's enable against the clock, and static_power now splits the supply by
block at every corner in its own copy of the neuron, the extracted core's devices being sorted by
their nets.

The first comparator_offset run after the bias change stopped in one of its 30 samples (sample
13) on a timestep failure at iref, 0.6 ns into the release of the sampling flip-flop's reset, and
a clocked pulse train stopped at the same node. The reference had lost the 0.2 pF of gate load of
the three ib_pre units that were removed. They are kept as dummy units with their gates on iref
and their channels on vss, and sample 13 then gave an offset of -0.52 mV.

.. list-table:: static_power, clock running, no input, code 2 (uW)
   :header-rows: 1

   * - Block
     - tt
     - slow_cold
     - fast_hot
   * - control logic
     - 0.89
     - 0.57
     - 3.67
   * - preamp
     - 5.78
     - 5.13
     - 6.43
   * - latch
     - 5.44
     - 3.77
     - 8.72
   * - servo
     - 3.60
     - 3.22
     - 4.01
   * - input stage
     - 3.13
     - 2.77
     - 3.53
   * - mirror
     - 1.30
     - 1.06
     - 1.52
   * - reference current
     - 1.20
     - 1.08
     - 1.32
   * - clock pin
     - 1.16
     - 0.92
     - 1.44
   * - total
     - 22.5
     - 18.5
     - 30.8

The figures come from ``signoff sim signoff/lewleak.toml static_power --corner
tt,slow_cold,fast_hot`` (build/runs/static_power), with the step control of design note "Charge
tolerance of the clocked runs". The leak array, reset switch, spike load and the core's own wiring
draw under 0.1 uW each. The 20 uW goal at typical is missed by 2.5 uW. Most of the rest is in the
latch and the preamp's tail, whose current sets the comparator's decision time and noise.

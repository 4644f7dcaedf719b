Slow, cold pulse train stopped on the clock node
================================================

With the logic clocked through the kit's clock gate and the preamp's smaller bias, the slow_cold
pulse train stopped its trapezoidal attempt with "timestep too small" at node clk (4.58 us), and
the gear repeat ran it past the 50000 points of pulse_train_points (``signoff sim
signoff/lewleak.toml pulse_train --corner slow_cold``). Before the clock gate, clk carried the
clock pins of six flip-flops, and it now carries the gate cell, the synchroniser and the
comparator's clock inverter, driven from the bench through 50 Ω. The neuron's netlist held an
estimated load for every wire between its blocks except clk, which runs from the pin to the core
and to the logic.

clk now carries the same 5 fF estimate as the other wires between blocks. The slow_cold train then
ran through at its first attempt with 38290 points, eight spikes and no stray event, in 951 s
(the same command on a copy of 37f7119 with the load added).

Start-up run stopped on the clock node at a crossing
====================================================

servo_startup was run at the 32 crossings of benches/crossings.toml on both views of the core. On
the extracted core every crossing ran through. On the schematic the crossing fs, 1.32 V, −40 °C
with low-resistance passives (fs_1v32_m40_bcs) stopped with "timestep too small" at 0.30 us, while
the supply ramp stood at 0.40 V, naming the clock node clk.

The bench holds clk at 0 V through 50 Ω, as the port table asks, and the net carries only the gates
of the comparator's clock inverter and of the six flip-flops. The core's schematic has no wiring
capacitance on clk, because its estimated wire loads were removed when the core was drawn, while
the extracted core puts about 17 fF of wiring on it. A 10 fF capacitor on clk, a 5 ns step limit
for the whole run, or short steps during the supply ramp alone each carried the schematic through
the crossing. The failure names a node and does not prove a cause, so no capacitor was added to
the circuit for it.

The bench now draws the supply and reference ramps as 200 pieces of the same straight line. Each
piece ends in a breakpoint, which keeps the step near 5 ns while the supply comes up, and the 50 ns
limit still applies to the settling that follows. The stimulus is unchanged. A 5 ns limit over the
whole 30 us took 73 s at that crossing, the pieces 27 s.

The crossing is kept as the own row servo_startup_fs_cold in benches/crossings.toml.

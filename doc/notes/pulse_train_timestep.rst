Whole-neuron runs stopped at clock edges
========================================

Schematic neuron
----------------

The first pulse_train and static_power runs stopped with "timestep too small" at a rising clock
edge, 0.3 to 0.5 ns into the edge where the flip-flops switch, anywhere from 0.1 to 9 us into the
run. The node that ngspice named was always a top-level one (vrest, iref, vth or clk), which is
the first node of the netlist that failed to converge rather than the cause. Gear at reltol 1e-3
or 1e-4, trapezoidal integration, a larger iteration limit, a lower gmin, a 10 pS shunt on every
node and looser absolute tolerances each let some runs through and stopped others at a later edge.
What held was drawing the 1 ns clock and input edges as linear segments (stimulus.ramp_train).
The waveform is unchanged, but every segment end is a breakpoint, so the simulator steps through
the switching instead of over it.

With reltol 1e-3 and a 2 ns step limit, a run at tt then gave a spike at 1.20 us with vmem at
289 mV, 10 mV under the threshold. The saved waveforms showed the spike flip-flop's output at
1.1 V for one time point at the end of a 2.2 ns step and the logic state flipped, with cmp low
throughout: the solver had found the flip-flop's other stable state. With a 1 ns step limit, with
trtol 1, or with reltol 1e-4 the same window gave no spike. pulse_train prints early_spikes, the
spikes before which vmem stayed more than 10 mV under the threshold for two clock cycles, and the
own row neuron_early_spikes holds it at zero. The schematic runs then used a 0.5 ns limit and
took about 18 minutes for 20 us, 30 minutes at slow_cold.

Extracted core
--------------

With the extracted core in the neuron every run was studied again on a 12 us window, which holds
8 spikes at slow_cold (interval 1.40 us) and 9 at tt (1.30 us). Each case below ran the deck that
signoff writes for pulse_train with one thread, by hand unless marked as a signoff run, while the
machine carried six to fourteen other single-thread runs. The clock had 2-segment edges and the input 1-segment edges in every case
but one.

.. list-table::
   :header-rows: 1

   * - Corner
     - Window
     - Step control
     - CPU time
     - Accepted points
     - Result
   * - tt
     - 12 us
     - 1 ns, reltol 1e-3, trtol 7
     - 150 s to the stop
     - 11769
     - timestep failure at 3.94 us
   * - tt
     - 12 us
     - 0.5 ns, reltol 1e-3, trtol 7
     - 740 s
     - 44342
     - 9 spikes, none early
   * - slow_cold
     - 3 us
     - 1 ns, reltol 1e-3, trtol 7
     - 568 s to the stop
     - 8125
     - timestep failure at 2.82 us
   * - slow_cold
     - 0.6 us
     - as above
     - 112 s (73 s factoring)
     - 1720
     - ran through
   * - slow_cold
     - 0.6 us
     - as above, Sparse in place of KLU
     - 108 s
     - 1720
     - ran through
   * - slow_cold
     - 0.6 us
     - as above, rshunt 1e12
     - 24 s (2.4 s factoring)
     - 1720
     - ran through
   * - slow_cold
     - 12 us
     - 1 ns, reltol 1e-3, trtol 7, rshunt
     - 532 s
     - 34803
     - 8 spikes, none early
   * - tt
     - 12 us
     - as above
     - 227 s to the stop
     - 15621
     - timestep failure at 5.24 us
   * - tt
     - 12 us
     - 0.5 ns, reltol 1e-3, trtol 7, rshunt
     - 455 s to the stop
     - 33725
     - timestep failure at 9.14 us
   * - tt
     - 5.5 us
     - 1 ns, rshunt, itl4 40
     - 237 s to the stop
     - 15621
     - the same failure at 5.24 us, point for point
   * - tt
     - 5.5 us
     - 1 ns, rshunt, chgtol 1e-13
     - 60 s to the stop
     - 3185
     - timestep failure at 1.38 us
   * - tt
     - 5.5 us
     - 1 ns, rshunt, clock as a smooth tanh of a sine (no breakpoints)
     - 53 s to the stop
     - 1267
     - timestep failure at 0.76 us, inside a falling edge
   * - tt
     - 5.5 us
     - 1 ns, rshunt, trtol 1
     - 531 s
     - 27914
     - 4 spikes, none early
   * - tt
     - 5.5 us
     - 1 ns, rshunt, trtol 3
     - 388 s
     - 19835
     - 4 spikes, none early
   * - tt
     - 12 us
     - as above (signoff run)
     - 1029 s
     - 43306
     - 9 spikes, none early
   * - slow_cold
     - 12 us
     - as above
     - over 980 s, stopped
     -
     -
   * - tt
     - 5.5 us
     - 1 ns, rshunt, reltol 1e-4, trtol 70, abstol 1e-13, chgtol 1e-15
     - 313 s
     - 14552
     - 4 spikes, none early
   * - tt
     - 12 us
     - 2 ns, rshunt, reltol 1e-4, trtol 70, abstol 1e-13, chgtol 1e-15
     - 758 s
     - 28567
     - 9 spikes, none early, each in the same clock cycle as at 0.5 ns
   * - slow_cold
     - 12 us
     - 1 ns, as above
     - over 715 s, stopped
     -
     -
   * - slow_cold
     - 12 us
     - 2 ns, as above (signoff run)
     - over 1092 s, stopped
     -
     -

Two separate faults were found. At −40 °C the off devices leave nodes with almost no conductance,
and factoring the matrix took two thirds of the run (73 of 112 s). A 1 pS shunt on every node
(rshunt 1e12, 4 ppm of one 250 nS leak unit) cut the factoring 30 times and the run 4.6 times with
the same time points. The solver (KLU or Sparse) made no difference.

Every remaining failure fell in the decision cycle that fires, 0.8 to 1.0 ns after the falling
clock edge at tt and 3 ns after it at slow_cold, where the StrongARM regenerates and the output
latch flips. In the runs that stopped, the step had regrown to 0.3 ns after the edge's breakpoint,
one step was accepted across the start of the regeneration, and from that point every step was
rejected down to 1e-21 s. A larger iteration limit changed nothing, so Newton never ran out of
iterations there: the truncation error test rejected every step, as it does when a charge jumps.
A tighter truncation error (trtol 3 or 1) got through, at 60 to 120 % more CPU time per simulated
microsecond.

Converging Newton ten times tighter while keeping the truncation error (reltol 1e-4 with trtol
70, abstol 1e-13 and chgtol 1e-15) also got through, with the fewest time points of any setting
that did, and at a 2 ns limit its 9 spikes at tt fell in the same clock cycles as those of the
0.5 ns run, none early. The flip-flop jump seen on the schematic at 2 ns did not recur. At
slow_cold it was still slower than the first setting, and both such runs were stopped unfinished.

CPU time per time point grew with the machine's load, from about 15 ms with six other runs to
27 ms with twelve, so the accepted points are the measure to compare. spice.run_clocked then
tried each clocked whole-neuron run with gear at reltol 1e-3, trtol 7 and a 1 ns limit with the
1 pS shunt, the only gear setting that ran slow_cold in under 12 minutes (532 s), and repeated a
run that stopped with a timestep failure once with the tighter Newton at a 2 ns limit. The accepted points of both
attempts are printed as accepted_points, and the own rows pulse_train_points,
pulse_train_code8_points and static_power_points bound them.

Which decision stops the first attempt moves with every change of the netlist. On the revision
studied above it ran slow_cold through and stopped tt at 5.24 us. On the next revision of the
core it ran fast_hot, the code-8 case and static_power through and stopped tt at 2.64 us and
slow_cold at 2.84 us, whose repeats are listed below. The 12-minute bound at slow_cold is
therefore not held: a first attempt that goes through takes about 9 minutes at slow_cold, and one
that stops costs its share plus the repeat.

.. list-table::
   :header-rows: 1

   * - Bench and corner (signoff runs)
     - Attempts
     - CPU time
     - Accepted points
     - Result
   * - pulse_train, fast_hot
     - 1
     - 945 s
     - 36977
     - 9 spikes, none early
   * - pulse_train_code8, tt
     - 1
     - 649 s
     - 25415
     - 9 spikes, none early
   * - static_power, tt
     - 1
     - 188 s
     - 7177
     - ran through
   * - pulse_train, tt, core with the redrawn latch
     - 2
     - 4 min to the stop at 3.97 us, then the repeat
     - 65591
     - 9 spikes, none early; pulse_train_points missed (limit 50000)
   * - pulse_train, slow_cold, core with the redrawn latch
     - 2
     - 9 min to the stop at 11.24 us, then the repeat
     - 86290
     - 8 spikes, none early; pulse_train_points missed

With two attempts the accepted points of both corners broke their row, so the bound on points
caught the slowdown as it was meant to.

Trapezoidal first attempt
-------------------------

On the core with the redrawn latch the decks of the two stopped first attempts were run by hand
with one change each. A gmin of 1e-11 stopped tt at the same instant (3.97 us) and let slow_cold
through in 588 s with 33697 points. Five breakpoints a nanosecond after each falling clock edge
let slow_cold through with 50787 points. Trapezoidal integration in place of gear, with the same
reltol 1e-3, 1 ns limit and 1 pS shunt, ran both through with the fewest points: 31138 at tt in
472 s and 29432 at slow_cold in 487 s. Its spikes fell at the same instants to 0.1 ns as those of
the two-attempt gear runs (1.3458 us and every 1.30 us after at tt, 1.4460 us and every 1.40 us
at slow_cold), the reset lasted 159.98 ns against 159.99 ns, and vmem stayed within 0.95 mV of
the gear runs at tt and 1.57 mV at slow_cold, with fewer slope reversals than gear, so vmem does
not ring. On the schematic, trapezoidal runs had stopped at rising edges before the edges were
drawn in segments; with segmented edges and the shunt they go through here.

spice.run_clocked now makes its first attempt trapezoidal, and keeps the gear repeat for a run
that still stops. Every clocked run of the sign-off then went through at its first attempt
(signoff sim of pulse_train at tt, slow_cold and fast_hot, of pulse_train_code8 and of
static_power at tt, with five to seven runs on the machine):

.. list-table::
   :header-rows: 1

   * - Bench and corner
     - Wall time
     - Accepted points
     - Result
   * - pulse_train, tt
     - 451 s
     - 31138
     - 9 spikes, none early, interval 1.300 us
   * - pulse_train, slow_cold
     - 459 s
     - 29432
     - 8 spikes, none early, interval 1.400 us
   * - pulse_train, fast_hot
     - 508 s
     - 31826
     - 9 spikes, none early, interval 1.2025 us
   * - pulse_train_code8, tt
     - 330 s
     - 21892
     - 9 spikes, none early, law error 1.25 %
   * - static_power, tt
     - 95 s
     - 6387
     - 33.60 uW, of it 2.36 uW from the clock pin

The first trapezoidal static_power run read 2.83 uW at the clock pin, against 2.39 uW with gear.
The bench then took the pin's charge as the mean of the clock source's current where it was
positive. After each edge the trapezoidal current alternated by about ±1 uA from point to point,
where gear's decayed to zero (both saved over 0.6 to 0.8 us), and the sign test rectified that
alternation. static_power now integrates the current over the rising and high half of each of its
100 cycles (measure.window_charge), where the alternation cancels, and reads 2.36 uW (the table's
figure, from a second signoff sim run).
slow_cold now takes under 8 minutes, inside the 12 minutes that the CI budget gives it. Which
decision stops a run still moves with every change of the netlist, so the gear repeat stays, and
the rows on accepted points fail a change that falls back on it.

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
signoff writes for pulse_train, by hand with one thread, while the machine carried six to seven
other single-thread runs. The clock had 2-segment edges and the input 1-segment edges in every case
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
27 ms with twelve, so the accepted points are the measure to compare. spice.run_clocked now tries
each clocked whole-neuron run at reltol 1e-3, trtol 7 and a 1 ns limit with the 1 pS shunt, the
only setting that ran slow_cold in under 12 minutes (532 s), and repeats a run that stops with a
timestep failure once with the tighter Newton at a 2 ns limit. At tt the first attempt stops at
5.24 us and the repeat goes through, which costs about 16 minutes. The accepted points of both
attempts are printed as accepted_points, and the own rows pulse_train_points,
pulse_train_code8_points and static_power_points bound them.

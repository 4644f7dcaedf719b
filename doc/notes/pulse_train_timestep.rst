Whole-neuron runs stopped at clock edges
========================================

The first pulse_train and static_power runs stopped with "timestep too small" at a rising clock
edge, 0.3 to 0.5 ns into the edge where the flip-flops switch, anywhere from 0.1 to 9 us into the
run. The node that ngspice named was always a top-level one (vrest, iref, vth or clk), which is
the first node of the netlist that failed to converge rather than the cause.
The runs passed with the clock stopped or with the control logic's clock held, and with the
comparator or the replica servo taken out, but each of these moved the failure rather than
removing it. Gear at reltol 1e-3 or 1e-4, trapezoidal integration, a larger iteration limit, a
lower gmin, a 10 pS shunt on every node (rshunt) and looser absolute tolerances each let some runs
through and stopped others at a later edge.
What held was drawing the 1 ns clock and input edges as four linear segments (stimulus.ramp_train). The waveform is unchanged, but every segment end is a
breakpoint, so the simulator steps through the switching instead of over it.

With reltol 1e-3 and a 2 ns step limit, a run at tt then gave a spike at 1.20 us with vmem at
289 mV, 10 mV under the threshold. The saved waveforms showed the spike flip-flop's output at
1.1 V for one time point at the end of a 2.2 ns step and the logic state flipped, with cmp low
throughout: the solver had found the latch's other stable state. With a 1 ns step limit, with
trtol 1, or with reltol 1e-4 the same window gave no spike. pulse_train now prints early_spikes,
the spikes before which vmem stayed more than 10 mV under the threshold for two clock cycles, which
the own row neuron_early_spikes holds at zero.

With the 1 ns limit the 20 us run passed at tt and fast_hot but stopped at slow_cold at 14.04 us,
and with 0.7 ns at 16.84 us, both 0.9 ns after a falling clock edge, where the slow corner's
StrongARM starts to evaluate, again with a top-level node named. The cause in the device models is
not found. With a 0.5 ns limit all three corners ran through (about 18 min a run). Both clocked
whole-neuron benches, pulse_train and static_power, run through spice.run_clocked, which keeps
0.5 ns and, should a run still stop with a timestep failure, repeats it once at 0.35 ns, logs the
retry in retries.log in the run folder, and prints the limit of the run it measured
(step_limit_ns). Any other failure, or a failure of the last limit, fails the bench.

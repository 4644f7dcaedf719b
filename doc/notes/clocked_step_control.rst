Step control of the code-2 pulse train
======================================

At fast_hot the code-2 pulse train's trapezoidal attempt (1 ns limit, reltol 1e-3, chgtol 3 fC,
design note "Charge tolerance of the clocked runs") stopped with "timestep too small" at node clk at
5.376 us, after 17351 accepted points. The stop lies 0.7 ns after the middle of a falling clock
edge, in the decision cycle of the fourth spike, as in the failures of design note "Whole-neuron
runs stopped at clock edges". The gear repeat then ran the train through with 75569 points in all,
against the 50000 of the row pulse_train_points. tt (38955 points) and slow_cold (38290) went
through at their first attempt.

Search
------

The deck that signoff writes for pulse_train at fast_hot was run by hand with one thread, with one
change to the first attempt in each run and the stop moved to just past the failing decision. A
setting that stepped through it was then run on the whole bench with ``signoff sim
signoff/lewleak.toml pulse_train --corner CORNER --samples 0``. The machine carried four to seven
other single-thread runs, at which a point took 30 to 34 ms of CPU time, so the accepted points are
the measure to compare.

.. list-table::
   :header-rows: 1

   * - Corner
     - Window
     - First attempt, trapezoidal at reltol 1e-3 and chgtol 3 fC unless named
     - Accepted points
     - Result
   * - fast_hot
     - 12.4 us (signoff run)
     - 1 ns (as committed)
     - 17351 to the stop
     - timestep failure at clk, 5.376 us
   * - fast_hot
     - 5.7 us
     - 0.8 ns
     - 19453
     - 4 spikes, none early, no stray event
   * - fast_hot
     - 5.45 us
     - 1 ns, xmu 0.45
     - 17293
     - 4 spikes, none early, no stray event
   * - fast_hot
     - 5.45 us
     - 1 ns, gear in place of trapezoidal
     - 21413
     - 4 spikes, none early, no stray event
   * - fast_hot
     - 5.45 us
     - 1 ns, trtol 5
     - 19386
     - 4 spikes, none early, no stray event
   * - fast_hot
     - 12.4 us (signoff run)
     - 0.8 ns
     - 42259
     - 9 spikes, none early, no stray event
   * - tt
     - 12.4 us (signoff run)
     - 0.8 ns
     - 41779
     - 9 spikes, none early, no stray event
   * - slow_cold
     - 12.4 us (signoff run)
     - 0.8 ns
     - 39669
     - 8 spikes, none early, 2 stray events
   * - slow_cold
     - 12.4 us (signoff run)
     - 1 ns, trtol 5
     - 41194
     - 8 spikes, none early, no stray event
   * - slow_cold
     - 12.4 us (signoff run)
     - 1 ns, xmu 0.45
     - 38681
     - 8 spikes, none early, no stray event

Each of the four changes ran past 5.38 us. The 0.8 ns limit ran fast_hot and tt through, but at
slow_cold mem_rst rose at 4.5786 us, 3.1 ns after the middle of a falling edge, with the spike on
the next rising edge. That is the flip-flop jump of design note "Logic state jumps in clocked runs",
and the bench counted it as two stray events. A shorter step does not by itself keep the logic from
jumping, because it moves the steps across every other decision of the train as well. Gear took the
most points in the window. trtol 5 took 12 % more points than xmu 0.45 in the window and 6.5 % more
in the slow, cold train.

A trapezoidal rule damped with xmu 0.45 took fewer points in the window than the committed setting
did to its stop, and it ran every corner through at its first attempt. The stronger damping of xmu
0.3, tried in design note "Charge tolerance of the clocked runs", had stopped at clk at tt and
fast_hot, so 0.45 stays close to the plain rule.

At fast_hot the second spike fired at 2.8858 us with the plain rule at 1 ns or 0.8 ns and at 2.8258
us with xmu 0.45, gear or trtol 5. At the four decisions from 2.796 us on, vmem lay between 299.8
and 301.9 mV with the plain rule, within 2 mV of the 300 mV threshold, and xmu 0.45 read it 0.65 mV
higher. xmu 0.45 fired at the second of those decisions and the plain rule three cycles later, so
the decision that fires such a marginal crossing moves with the step control. None of these spikes
is early.

The same holds at tt with more overdrive. The fourth spike fired at 5.686 us with xmu 0.45 and at
5.706 us with the plain rule at 0.8 ns, which let the decision at 5.676 us pass with vmem 5.4 mV
above the threshold. The tt interval therefore reads 1.310 us with xmu 0.45 against 1.335 us with
the plain rule at 0.8 ns and in the make check of 26c261f at 1 ns. Why a decision with a few
millivolts of overdrive can pass without a spike is not yet explained.

Result
------

The code-2 pulse train now makes its trapezoidal attempt at 1 ns with xmu 0.45, keeping reltol 1e-3
and chgtol 3 fC, and keeps the gear repeat behind it. Each corner went through at its first attempt
in these signoff runs:

.. list-table::
   :header-rows: 1

   * - Corner
     - Accepted points
     - Spikes
     - stray_events
     - Interval
     - Law error
   * - tt
     - 39793
     - 9, none early
     - 0
     - 1.310 us
     - 0.06 %
   * - slow_cold
     - 38681
     - 8, none early
     - 0
     - 1.400 us
     - 6.81 %
   * - fast_hot
     - 39250
     - 9, none early
     - 0
     - 1.235 us
     - 5.78 %

The code-8 train with xmu 0.45 (the bench's code-8 case given this step control for two signoff
runs) went through at tt with 28754 points, no stray event and a law error of 4.77 %, but at
slow_cold it gave 5 spikes with 3 stray events and a missed reset in 27595 points. The code-8
train, static_power, model_agreement and trim_pins therefore keep their own step control. Which
decision stops a run still moves with every change of the netlist, and the row pulse_train_points
fails a change that falls back on the gear repeat.

Logic state jumps in clocked runs
=================================

The first model_agreement runs, at code 3 with the threshold 25 mV above rest, used
spice.run_clocked as the pulse-train benches do (trapezoidal at a 1 ns step limit, then gear with
tighter Newton at 2 ns after a timestep failure). At slow_cold the trapezoidal attempt went
through, but the transistor neuron gave 11 spikes against the model's 14 (count error 27 %).
Its first mem_rst pulse rose at 438.84 ns with no spike, 3.3 ns after a falling clock edge, where
no flip-flop of the logic can change state. A rerun of the first 560 ns with more nodes saved
showed cmp rising 3.3 ns after the falling edge (a slow decision at 0.6 mV overdrive), and within
the same accepted 1 ns step count_0, count_2, n_01 and n_00 of the logic all changed state with
the clock low. The solver had found another state of the flip-flops across a step that held the
comparator's output edge. Three more such events followed in the same run. At fast_hot the
trapezoidal attempt stopped at 1.205 us and the gear repeat went through with one spike at
1204.8 ns, 0.7 ns before a rising clock edge, which is the same fault.

The same window with a 0.5 ns step limit on the trapezoidal attempt gave cmp at 439.09 ns and
spike and mem_rst together at 446.0 ns, on the rising edge, with 1801 accepted points against
1392 and 27 s of CPU against 22 s. The gear repeat at 2 ns gave the same edge with 2612 points
in 47 s.

With the trapezoidal attempt at 0.5 ns (reltol 1e-3) for both clocked runs of the model, the
three corners of model_agreement gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - Result
   * - tt
     - the trip run's mem_rst rose at 537.15 ns, 1.65 ns after a falling edge, with the spike on
       the next rising edge, and the bench stopped
   * - slow_cold
     - 13 spikes against the model's 14 (7.7 %), no stray event, 22627 points, 7.0 minutes
   * - fast_hot
     - 14 spikes against 14, two stray events

The deck of the tt trip run was then run by hand with the logic's nets saved. A trapezoidal
attempt at 0.5 ns and reltol 1e-4 gave spike and mem_rst together on the rising edge at
565.8 ns, after cmp rose at 557.2 ns, with 4256 points in 63 s. At 0.25 ns and reltol 1e-3 it
gave the same edges with 4702 points in 54 s.

The model's clocked runs now make their trapezoidal attempt at 0.5 ns and reltol 1e-4
(characterise.ATTEMPTS). model_agreement prints stray_events, the rises of spike or mem_rst
that lie off a rising clock edge or lack their partner, and the own row
model_agreement_stray_events holds it at zero. The comparator trip run of the characterisation
fails on any such event.

Note that the early_spikes figure of the pulse-train benches does not see this fault when vmem is
near the threshold, and those benches still step at 1 ns. They were not changed here.

The pulse train now prints the same stray_events figure, held by the stretch row
pulse_train_stray_events, which is printed and gates nothing. Three settings were tried at
slow_cold, the corner at which the comparator decides slowest:

.. list-table::
   :header-rows: 1

   * - Trapezoidal attempt
     - Run
     - stray_events
     - Accepted points
   * - 1 ns, reltol 1e-3 (as committed)
     - the clean-clone ``make check`` of ab94376 (figure computed afterwards from its train.dat)
     - 4, two spikes 3.3 ns after a falling edge with mem_rst on the next rising edge
     - 30457
   * - 1 ns, reltol 1e-4
     - ``signoff sim signoff/lewleak.toml pulse_train --corner slow_cold``
     - 0
     - 50272, over the 50000 of the row pulse_train_points
   * - 0.5 ns, reltol 1e-4 (the model's setting)
     - not run, because model_agreement's 7 us took 33692 to 35958 points at this setting, so the
       12.4 us train would take about 60000
     -
     -

tt and fast_hot had no stray event at 1 ns and reltol 1e-3. The two early spikes at slow_cold
move the mean interval by under 0.5 %, and no missed reset or early spike was counted, so the rows
of the pulse train are met, but its slow_cold waveform keeps the two jumps. The pulse train keeps
the committed setting until a step control is found that removes the jumps within the row's
point budget.

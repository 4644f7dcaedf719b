Charge tolerance of the clocked runs
====================================

The pulse train stepped trapezoidally at a 1 ns limit and reltol 1e-3, and at slow_cold its
waveform held two spikes 3.3 ns after a falling clock edge (design note "Logic state jumps in
clocked runs"). A run at reltol 1e-4 was clean but took 50272 points, over the 50000 of the row
pulse_train_points. The jumps could come from Newton's convergence or from the truncation error,
and reltol tightens both, so the two were tried apart at slow_cold, where the comparator decides
slowest.

ngspice bounds the truncation error of a charge by reltol times the larger of the charge and
chgtol, whose default is 10 fC. The latch's and the logic's nodes hold a few femtocoulombs, so
their error bound is set by chgtol alone, while the 2 pF membrane is bounded by reltol. A lower
chgtol tightens the small nodes and leaves the membrane's steps as they were.

.. list-table::
   :header-rows: 1

   * - Trapezoidal attempt at 1 ns
     - Logic and mirror
     - stray_events
     - Accepted points
     - End
   * - reltol 1e-3, chgtol 10 fC (first release)
     - first release
     - 4
     - 30457
     - ran through
   * - reltol 1e-4
     - first release
     - 0
     - 50272
     - ran through
   * - reltol 1e-4, trtol 70 (Newton at 1e-4, truncation as at 1e-3)
     - first release
     - 4 by 11.58 us
     - 28439
     - timestep failure at vrest, 11.58 us
   * - reltol 1e-3, chgtol 1 fC
     - synchronised and gated, one ib_pre unit
     - 0 by 10.40 us
     - 37665
     - timestep failure at clk, 10.40 us
   * - reltol 1e-3, chgtol 1 fC, xmu 0.4
     - synchronised and gated, one ib_pre unit
     - 0 by 8.88 us
     - 32305
     - timestep failure at iref, 8.88 us
   * - reltol 1e-3, chgtol 3 fC
     - synchronised and gated, one ib_pre unit
     - 0
     - 38117
     - ran through
   * - reltol 1e-3, chgtol 3 fC
     - synchronised and gated, three dummy units on iref
     - none before the stop
     - 5513
     - timestep failure at clk, 1.80 us
   * - reltol 1e-3, chgtol 3 fC, xmu 0.3
     - synchronised and gated, three dummy units on iref
     - 0
     - 37525
     - ran through

Newton at reltol 1e-4 with the old truncation bound left the same two jumps, so they come from the
truncation error. With chgtol at 1 or 3 fC no flip-flop changed state off a rising edge, and every
spike rose 0.8 ns after the middle of a rising edge. Four of these runs stopped on a timestep
failure at a firing decision, after which the gear repeat would have spent more points than the
row allows. The nodes named were clk, fed through 50 ohm and since the clock gate loaded by one
clock pin of the logic in place of six, and iref, which had lost 0.2 pF of gate load with the
preamp's smaller bias. On such a node the time constant is far below the step, and the
trapezoidal rule rings there instead of settling. The mirror now keeps that load with three dummy
units (design note "Static power at the hot corner"), and xmu 0.3 mixes enough backward Euler into
the rule that a stiff node's ringing falls to 0.43 of itself each step. On the slow, cold train
its points and waveform matched the undamped run, with the same eight spikes and mean interval to
0.01 %.

The clocked runs now make their trapezoidal attempt at reltol 1e-3, chgtol 3 fC and xmu 0.3
(spice.CLOCKED_ATTEMPTS), and pulse_train_stray_events gates at zero at every corner. The runs
above were made with ``signoff sim signoff/lewleak.toml pulse_train --corner slow_cold --samples
0``, the first three taken from the earlier note and from a copy of the tree at c38e51b, the
others in build/runs (trainC_slow_cold, trainD_slow_cold, trainE_slow_cold, pulse_train and
trainF_slow_cold, in the order of the table).

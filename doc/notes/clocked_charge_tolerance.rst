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
failure at a firing decision, after which the gear repeat spends more points than the row allows.
The nodes named were clk, fed through 50 ohm and since the clock gate loaded by one clock pin of
the logic in place of six, and iref, which had lost 0.2 pF of gate load with the preamp's smaller
bias. The mirror now keeps that load with three dummy units (design note "Static power at the hot
corner").

A damped trapezoidal rule (xmu 0.3) ran the slow, cold train through with the same eight spikes
and mean interval to 0.01 %, but it stopped at clk at tt (4.58 us) and fast_hot (10.34 us) and in
the code-8 train at slow_cold (7.34 us), and in static_power at slow_cold, with no input, it gave
a spike and a mem_rst 1 ns before a rising edge (build/runs/pulse_train_xmu,
build/runs/pulse_train_code8, build/runs/static_power_xmu). It is not used.

At chgtol 3 fC without damping the results on the present design are:

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - stray_events
     - Accepted points
     - Run
   * - pulse_train
     - tt
     - 0
     - 38876
     - build/runs/pulse_train
   * - pulse_train
     - fast_hot
     - 0
     - 40202
     - build/runs/pulse_train
   * - pulse_train
     - slow_cold
     - see below
     - 5513 to the stop at 1.80 us
     - build/runs/pulse_train_slow_cold
   * - pulse_train_code8
     - tt
     - 0
     - 28345
     - build/runs/pulse_train_code8_tt
   * - static_power
     - tt, slow_cold, fast_hot
     - 0, 0, 0
     - 7497, 7361, 7616
     - build/runs/static_power

The clocked runs make their trapezoidal attempt at reltol 1e-3 and chgtol 3 fC
(spice.CLOCKED_ATTEMPTS), and the stray_events rows gate at zero. The slow, cold pulse train
still stops at clk on its first firing decision, and the gear repeat then takes it over the
50000 points of pulse_train_points, which stays on the pending list. The runs were made with
``signoff sim signoff/lewleak.toml BENCH --corner CORNER --samples 0``, the first three of the
first table taken from the earlier note and from a copy of the tree at c38e51b, the others in
build/runs (trainC_slow_cold, trainD_slow_cold, trainE_slow_cold, pulse_train and
trainF_slow_cold, in the order of the table).

CI time
=======

``make check`` runs the unit tests, builds the control logic's netlist and the core's layout with
its rule script, and then runs ``signoff run`` on each configuration in signoff/. signoff runs
every bench once for each corner that its rows name and once for each mismatch sample, each run a
single-thread ngspice job, spread over the machine's cores. The wall time of a configuration is
therefore close to the larger of its summed CPU time divided by the cores and its longest single
run.

CPU time of each run
--------------------

The figures below are single-thread CPU seconds of one run of each bench on this revision, with
the extracted core in every bench. They were taken from ``signoff sim`` runs, from the first and
last file written in each run folder (the whole-neuron runs from ``time``), while the machine
carried six to fourteen other single-thread runs. Such load makes a run up to about 1.8 times
slower than with six, so the whole-neuron benches are also bounded by their accepted time points
(design note "Whole-neuron runs stopped at clock edges"). The figures of mirror_dc, input_charge,
reset_switch, comparator_decide, ctrl_sequence and leak_dc come from the crossing runs nearest to
each corner (ss at 1.08 V and −40 °C with wcs passives for slow_cold, ff at 1.32 V and 125 °C with
bcs passives for fast_hot, the median of all crossings for tt).

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - slow_cold
     - fast_hot
     - Mismatch samples at tt
     - Total
   * - pulse_train
     - 985 s
     - 532 s
     - 945 s
     -
     - 2462 s
   * - pulse_train_code8
     - 649 s
     -
     -
     -
     - 649 s
   * - static_power
     - 188 s
     -
     -
     -
     - 188 s
   * - comparator_offset
     -
     -
     -
     - 30 × 301 s
     - 9020 s
   * - tau_codes
     - 70 s
     - 404 s
     - 67 s
     - 30 × 84 s
     - 3060 s
   * - tau_drift
     - 281 s
     - 180 s
     - 200 s
     -
     - 661 s
   * - servo_loop
     - 97 s
     - 72 s
     - 50 s
     -
     - 219 s
   * - servo_startup
     - 23 s
     - 24 s
     - 21 s
     -
     - 68 s
   * - comparator_decide
     - 98 s
     - 158 s
     - 41 s
     -
     - 297 s
   * - ctrl_sequence
     - 71 s
     - 91 s
     - 78 s
     -
     - 240 s
   * - leak_dc
     - 14 s
     - 49 s
     - 9 s
     -
     - 72 s
   * - input_charge, reset_switch, mirror_dc
     - 12 s
     - 13 s
     - 12 s
     -
     - 37 s
   * - fault replica_without_mid_dummies (servo_loop at every corner)
     -
     -
     -
     -
     - 219 s
   * - lewleak_core: DRC, LVS and extraction
     - 11 s
     -
     -
     -
     - 11 s

The sum is 17204 s, about 287 CPU-minutes. The core's own configuration adds its row core_leak at
three corners and its layout fault, neither timed here. On 8 cores that is about 36 minutes if the
runs pack perfectly, above the 30 minutes that CI aims at, and the longest single run (pulse_train
at tt, 985 s) sets a floor of 16 minutes. The 30 comparator offset samples are the largest share
(9020 s, over half), ahead of the whole-neuron runs (3299 s). On 2 cores the same work would take
about 143 minutes, beyond CI's 120-minute cap.

pulse_train at tt takes two attempts. The first stops with a timestep failure at 5.24 us (227 s),
and the repeat with Newton converged to reltol 1e-4 goes through (758 s). Its figure comes from
the same decks run by hand, and the slow_cold figure too. slow_cold took 532 s with six other runs
on the machine, and fast_hot, on its first attempt, took 945 s with about ten.

Measured wall time
------------------

.. list-table::
   :header-rows: 1

   * - Run
     - Wall time
   * - ``make check`` on this 8-core machine, extracted core
     - not yet measured

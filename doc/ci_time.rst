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

The figures below are seconds of one single-thread run of each bench on this revision, with the
extracted core in every bench, taken from ``signoff sim`` runs as the time between the first and
the last file written in each run folder, while the machine carried five to eleven other
single-thread runs. Such load makes a run up to about 1.8 times slower than with six, so the
whole-neuron benches are also bounded by their accepted time points (design note "Whole-neuron
runs stopped at clock edges"). The whole-neuron runs, tau_codes and tau_drift are of this
revision. comparator_offset was timed on four samples at tt with its ±5 mV ramp (85 s a sample,
against 145 s for the ±10 mV ramp under the same load). The figures of mirror_dc, input_charge,
reset_switch, comparator_decide, ctrl_sequence and leak_dc come from the crossing runs nearest to
each corner (ss at 1.08 V and −40 °C with wcs passives for slow_cold, ff at 1.32 V and 125 °C with
bcs passives for fast_hot, the median of all crossings for tt), and those of servo_loop and
servo_startup from the revision before the latch was redrawn.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - slow_cold
     - fast_hot
     - Mismatch samples at tt
     - Total
   * - pulse_train
     - 451 s
     - 459 s
     - 508 s
     -
     - 1418 s
   * - pulse_train_code8
     - 330 s
     -
     -
     -
     - 330 s
   * - static_power
     - 95 s
     -
     -
     -
     - 95 s
   * - comparator_offset
     -
     -
     -
     - 30 × 85 s
     - 2550 s
   * - tau_codes
     - 130 s
     - 196 s
     - 125 s
     - 30 × 84 s
     - 2971 s
   * - tau_drift
     - 112 s
     - 136 s
     - 121 s
     -
     - 369 s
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

The sum is about 8900 s, 148 CPU-minutes. The core's own configuration adds its row core_leak at
three corners and its layout fault, neither timed here. On 8 cores that is about 19 minutes if
the runs pack perfectly, and the longest single run (pulse_train at fast_hot, 508 s) sets a floor
of 8.5 minutes. The 30 comparator offset samples and the 30 time-constant samples are the largest
shares (5070 s together), ahead of the whole-neuron runs (1843 s). On 2 cores the same work would
take about 74 minutes.

The earlier estimate of this file, 17204 s, came from runs under heavier load, with pulse_train
at tt taking two attempts (a timestep failure at 5.24 us and a repeat with tighter Newton) and
the ±10 mV offset ramp. Since then the first attempt of every clocked run is trapezoidal and went
through at every corner.

Measured wall time
------------------

.. list-table::
   :header-rows: 1

   * - Run
     - Wall time
   * - ``.ci/run`` in a clean clone with an empty HOME on this 8-core machine, extracted core,
       with ``make check`` making the Python environment
     - 1233 s (20.6 minutes)
   * - of it, ``signoff run signoff/lewleak.toml``: spec rows
     - 1166 s
   * - of it, ``signoff run signoff/lewleak.toml``: planted fault
     - 31 s
   * - of it, ``signoff run signoff/lewleak_core.toml``: DRC, LVS, extraction, core_leak and the
       layout fault
     - 13 s

The run gave SIGNOFF OPEN for lewleak, with only the model, the logic rows and the input-charge
and logic faults open, and SIGNOFF PASS for lewleak_core. After it, the Makefile was changed to
run lewleak_core's configuration first, so that ``make check`` ends in the neuron's state; the
run above took them in the other order.

CI time
=======

``make check`` runs the unit tests, builds the control logic's netlist and the core's layout with
its rule script, and then runs ``signoff run`` on each configuration in signoff/, the drawn core
first and the neuron last. signoff runs every bench once for each corner that its rows name and
once for each mismatch sample, each run a single-thread ngspice job, spread over the machine's
cores. The wall time of a configuration is therefore close to the larger of its summed CPU time
divided by the cores and its longest single run.

Measured wall time
------------------

.. list-table::
   :header-rows: 1

   * - Run
     - Wall time
   * - ``signoff run signoff/lewleak.toml``: spec rows, in ``.ci/run`` in a clean clone of 26c261f
       with an empty HOME on this 8-core machine. The run was stopped in its planted faults, after
       its spec rows had failed, and model_agreement at tt and slow_cold had been stopped at the
       bench's 30 minutes.
     - 2905 s (48.4 minutes)
   * - ``.ci/run`` in a clean clone of 6c048fe (the bench allowed 60 minutes)
     - not measured: the machine was restarted before the run ended

The 30 minutes of the CI budget are not met. The neuron's configuration alone takes longer,
because release 2 added about twice the CPU time that the budget allowed (below).

CPU time of each run
--------------------

The figures below are seconds of one single-thread run of each bench in the ``make check`` of
26c261f, taken as the time between the first and the last file written in each run folder, while
the machine carried eight runs at once. Runs on a loaded machine take longer than alone: the
pulse train at tt took 842 s alone and 911 s here. mirror_dc, reset_switch and logic_bench write
their files within a few seconds and are not timed this way.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - slow_cold
     - fast_hot
     - Mismatch samples at tt
     - Total
   * - model_agreement
     - 2451 s (6c048fe)
     - 2659 s (6c048fe)
     - 1777 s
     -
     - 6887 s
   * - tau_trim
     - 108 s
     - 157 s
     - 121 s
     - 30 × 130 s
     - 4297 s
   * - pulse_train
     - 911 s
     - 896 s
     - 1891 s (gear repeat)
     -
     - 3698 s
   * - comparator_offset
     -
     -
     -
     - 30 × 88 s
     - 2640 s
   * - pulse_train_code8
     - 634 s
     -
     -
     -
     - 634 s
   * - tau_codes
     - 143 s
     - 299 s
     - 116 s
     -
     - 557 s
   * - tau_drift
     - 184 s
     - 170 s
     - 179 s
     -
     - 533 s
   * - model_params
     - 158 s
     - 238 s
     - 137 s
     -
     - 533 s
   * - static_power
     - 187 s
     - 167 s
     - 159 s
     -
     - 514 s
   * - ctrl_sequence
     - 129 s
     - 156 s
     - 123 s
     -
     - 409 s
   * - comparator_decide
     - 40 s
     - 191 s
     - 47 s
     -
     - 279 s
   * - tau_drift_top_trim
     -
     -
     - 183 s
     -
     - 183 s
   * - servo_loop
     - 24 s
     - 91 s
     - 28 s
     -
     - 143 s
   * - leak_dc
     - 23 s
     - 73 s
     - 20 s
     -
     - 116 s
   * - servo_startup
     - 24 s
     - 25 s
     - 21 s
     -
     - 70 s
   * - logic_flow (no corners)
     - 66 s
     -
     -
     -
     - 66 s
   * - noise_membrane, noise_comparator
     - 6 s
     - 40 s
     - 8 s
     -
     - 53 s
   * - input_charge
     - 14 s
     - 17 s
     - 12 s
     -
     - 43 s

The sum is about 21,700 s. model_agreement at tt and slow_cold is taken from a ``signoff sim`` of
the same bench on 6c048fe, run beside that revision's ``make check``, because the make check of
26c261f stopped both at the bench's 30 minutes. The first release spent about 8500 s, and release 2 was allowed
10800 s. model_agreement's 14 us train (design review, DR-25), the trim search in every sample
and the pulse train's tighter charge tolerance (DR-26) take most of the rise, and the slow and
loaded runs set the wall time: model_agreement at a corner is the longest single run.

Release
-------

For the first release, ``signoff run --release`` was run once on each configuration of 1373988 (the revision after the
make check above, which adds the stretch row model_agreement_goal and moves the membrane
capacitance run into lewleak/membrane.py), in the working tree beside the locked limits, so that
the lock check ran too. The last lines were:

.. list-table::
   :header-rows: 1

   * - Configuration
     - Last line
     - Wall time
   * - signoff/lewleak_core.toml
     - SIGNOFF PASS lewleak_core: 6 passed; not applicable: lef, rebuilt, goals
     - 9 s
   * - signoff/lewleak.toml
     - SIGNOFF PASS lewleak: 4 passed; not applicable: logic, liberty, arcs, reference, rebuilt
     - 1302 s of spec rows and 170 s of faults

The stretch row model_agreement_goal printed 7.69 % at slow_cold against its 3 % aim, and gates
nothing.

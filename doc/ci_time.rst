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
   * - ``.ci/run`` in a clean clone of ab94376 with an empty HOME on this 8-core machine,
       extracted core, with ``make check`` making the Python environment
     - 1407 s (23.5 minutes)
   * - of it, ``signoff run signoff/lewleak_core.toml``: DRC, LVS, extraction, core_leak and the
       layout fault
     - 13 s
   * - of it, ``signoff run signoff/lewleak.toml``: spec rows
     - 1225 s
   * - of it, ``signoff run signoff/lewleak.toml``: the three planted faults
     - 151 s

Both configurations gave SIGNOFF PASS, with signoff/pending empty.

CPU time of each run
--------------------

The figures below are seconds of one single-thread run of each bench in that ``make check``, taken
as the time between the first and the last file written in each run folder, while the machine
carried up to eight runs at once. mirror_dc and reset_switch write a single file and are not
timed this way. They took about 12 s a corner together with input_charge in the crossing runs of
doc/one_off_runs.rst. logic_bench takes under a second.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - slow_cold
     - fast_hot
     - Mismatch samples at tt
     - Total
   * - model_agreement
     - 605 s
     - 652 s
     - 566 s
     - 
     - 1823 s
   * - pulse_train
     - 409 s
     - 402 s
     - 451 s
     - 
     - 1262 s
   * - pulse_train_code8
     - 275 s
     - 
     - 
     - 
     - 275 s
   * - static_power
     - 72 s
     - 
     - 
     - 
     - 72 s
   * - comparator_offset
     - 
     - 
     - 
     - 30 × 62 s
     - 1846 s
   * - tau_codes
     - 53 s
     - 93 s
     - 51 s
     - 30 × 60 s
     - 1993 s
   * - tau_drift
     - 54 s
     - 62 s
     - 55 s
     - 
     - 171 s
   * - model_params
     - 84 s
     - 122 s
     - 80 s
     - 
     - 286 s
   * - comparator_decide
     - 32 s
     - 117 s
     - 29 s
     - 
     - 178 s
   * - ctrl_sequence
     - 70 s
     - 82 s
     - 71 s
     - 
     - 223 s
   * - servo_loop
     - 12 s
     - 36 s
     - 11 s
     - 
     - 59 s
   * - servo_startup
     - 14 s
     - 14 s
     - 13 s
     - 
     - 41 s
   * - leak_dc
     - 8 s
     - 25 s
     - 8 s
     - 
     - 41 s
   * - noise_membrane, noise_comparator
     - 4 s
     - 22 s
     - 5 s
     - 
     - 31 s
   * - input_charge
     - 10 s
     - 11 s
     - 10 s
     - 
     - 31 s
   * - logic_flow (no corners)
     - 40 s
     - 
     - 
     - 
     - 40 s
   * - faults: input_source_double_width (model_params at every corner), ctrl_short_hold_off (logic_bench), replica_without_mid_dummies (servo_loop at every corner)
     - 
     - 
     - 
     - 
     - 151 s wall

The sum is about 8500 s, 142 CPU-minutes. On 8 cores that is about 18 minutes if the runs pack
perfectly. The longest single run, model_agreement at slow_cold (652 s, under the 12 minutes that
the bench is allowed), sets a floor of 11 minutes. The spec rows took 20.4 minutes of wall time.
On 2 cores the same work would take about 71 minutes, under CI's 120-minute cap.

Release
-------

``signoff run --release`` was run once on each configuration of 1373988 (the revision after the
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

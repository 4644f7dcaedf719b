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
   * - ``.ci/run`` in a clean clone of 262dbf6 with an empty HOME, exit 0. The drawn core's
       configuration ended in SIGNOFF PASS and the neuron's in SIGNOFF OPEN, with its spec rows
       taking 2263 s.
     - 2551 s (42.5 minutes)

The 30 minutes of the CI budget are not met. The neuron's configuration alone takes longer,
because its CPU time is about one and a half times the budget's (below).

CPU time of each run
--------------------

The figures below are seconds of one single-thread run of each bench in the ``.ci/run`` of
262dbf6, taken as the time between the first and the last file written in each run folder, while
the machine carried up to eight runs at once. mirror_dc, reset_switch, logic_bench and the noise
decks write their files within a few seconds.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - slow_cold
     - fast_hot
     - Mismatch samples at tt
     - Total
   * - model_agreement
     - 1714 s
     - 1770 s
     - 1623 s
     -
     - 5107 s
   * - tau_trim
     - 84 s
     - 144 s
     - 102 s
     - 30 × 91 s
     - 3067 s
   * - pulse_train
     - 910 s
     - 867 s
     - 827 s
     -
     - 2604 s
   * - comparator_offset
     -
     -
     -
     - 30 × 72 s
     - 2169 s
   * - pulse_train_code8
     - 570 s
     -
     -
     -
     - 570 s
   * - tau_drift
     - 161 s
     - 153 s
     - 160 s
     -
     - 474 s
   * - tau_codes
     - 117 s
     - 250 s
     - 102 s
     -
     - 469 s
   * - model_params
     - 127 s
     - 206 s
     - 126 s
     -
     - 459 s
   * - static_power
     - 165 s
     - 152 s
     - 140 s
     -
     - 458 s
   * - ctrl_sequence
     - 115 s
     - 149 s
     - 129 s
     -
     - 393 s
   * - comparator_decide
     - 38 s
     - 201 s
     - 48 s
     -
     - 287 s
   * - tau_drift_top_trim
     -
     -
     - 160 s
     -
     - 160 s
   * - servo_loop
     - 22 s
     - 75 s
     - 18 s
     -
     - 114 s
   * - leak_dc
     - 18 s
     - 65 s
     - 14 s
     -
     - 98 s
   * - servo_startup
     - 24 s
     - 22 s
     - 21 s
     -
     - 66 s
   * - logic_flow (no corners)
     - 63 s
     -
     -
     -
     - 63 s
   * - input_charge, noise_membrane, noise_comparator
     - 17 s
     - 50 s
     - 15 s
     -
     - 82 s

The sum is about 16,650 s, against about 21,700 s in the make check of 26c261f, where the pulse
train at fast_hot ran its gear repeat (1891 s) and model_agreement ran on a more loaded machine.
The code-2 train's step control (design note "Step control of the code-2 pulse train") and the
shared start of the trim decays (below) account for most of the fall. The 10,800 CPU-seconds and
the 30 minutes of the CI budget are still not met. model_agreement's 14 us train at a 0.5 ns step
is the largest share, and a 1 ns first attempt, which cut it by a third, let the logic change state
away from a clock edge at slow_cold (doc/open_rows.rst).

Mismatch benches
----------------

tau_trim and comparator_offset run once for each of the 30 mismatch samples, and so took about
6500 s in the make check of 26c261f. tau_trim now runs the decays of one trim and temperature in one ngspice
job, with the code sources altered between the transients, and starts every operating point after
the first two at each temperature from a shared nodeset (design note "Shared starting point of the
trim decays"). Its three capacitances share one job as well. The nominal run at tt then takes five
jobs in place of fourteen, and five operating points from scratch in place of thirteen. The transients
themselves keep their τ/100 step limit and take most of what is left. comparator_offset stops its
transient once q has fallen after the downward trip, which no figure reads past. Up to that point
the run takes the same steps as before, and at tt its transient then accepts 7457 points with
30085 Newton iterations, against 9164 and 37079 (ngspice ``rusage`` on the bench's deck). A 2 ns
step limit, tried as well, stopped 3 of 30 samples with a timestep failure (design note "Timestep
failures at the rising clock edge") and was not kept.

Both benches were run before (c377a5b) and after the change with ``signoff sim
signoff/lewleak.toml BENCH --corner CORNER --samples N``, at tt, slow_cold and fast_hot with
``--samples 0`` for tau_trim, at tt with ``--samples 0`` for comparator_offset, and at tt with
``--samples 3`` for both (the same fixed seeds). The tables give every printed figure, with an
arrow where the two runs differ in the sixth digit.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
     - sample 1
     - sample 2
     - sample 3
   * - trim_code
     - 29
     - 11
     - 53
     - 33
     - 32
     - 28
   * - cmem_pf
     - 2.04937
     - 1.85205
     - 2.28127
     - 2.12952
     - 2.10988
     - 2.0292
   * - cmem_bottom_pf
     - 1.50531
     - 1.62606
     - 1.38282
     - 1.50773
     - 1.50534
     - 1.50271
   * - cmem_top_pf
     - 2.68947
     - 2.92864
     - 2.44885
     - 2.69156
     - 2.68993
     - 2.68724
   * - untrimmed_tau_code1_us
     - 8.05557
     - 9.72814
     - 6.55111
     - 7.77656
     - 7.82632
     - 8.14243
   * - untrimmed_tau_code8_us
     - 0.954118
     - 1.12355
     - 0.798241
     - 0.924281
     - 0.933832 → 0.933824
     - 0.947239
   * - search_tau_code1_us
     - 8.13099
     - 8.06238
     - 8.13344
     - 8.16455
     - 8.1458 → 8.14708
     - 8.14243
   * - tau_code1_us
     - 8.13099
     - 8.10223
     - 8.10116
     - 8.16455
     - 8.1458 → 8.14708
     - 8.14243
   * - tau_code8_us
     - 0.96341
     - 0.917551
     - 0.992833
     - 0.972724
     - 0.974011 → 0.97402
     - 0.947239
   * - tau_ratio
     - 8.43981
     - 8.83028
     - 8.15964
     - 8.39349
     - 8.36315 → 8.36439
     - 8.59596
   * - code_error_pct
     - 5.21108
     - 9.4026
     - 1.95644
     - 4.68808 → 4.68807
     - 4.34232 → 4.35642
     - 6.93302 → 6.93303
   * - trim_leak_pa
     - 4.4257
     - 0.268414
     - 34.8438
     - 4.68712
     - 4.99261
     - 4.8588
   * - tau_code2_us
     - 4.03382
     - 3.99263
     - 4.05557
     - 4.05572 → 4.05573
     - 4.05129 → 4.05165
     - 3.96135
   * - tau_code3_us
     - 2.66675
     - 2.62138
     - 2.6983
     - 2.67807
     - 2.69612 → 2.69626
     - 2.63107
   * - tau_code4_us
     - 1.98579
     - 1.93843
     - 2.02174
     - 1.99689
     - 2.00751 → 2.00756
     - 1.94803
   * - tau_code5_us
     - 1.57443
     - 1.5259
     - 1.60856
     - 1.58705
     - 1.58504 → 1.58506
     - 1.55732
   * - tau_code6_us
     - 1.30384
     - 1.25543
     - 1.33729
     - 1.31516
     - 1.3134 → 1.31341
     - 1.28412
   * - tau_code7_us
     - 1.10925
     - 1.06171
     - 1.14029 → 1.14028
     - 1.11898
     - 1.12101
     - 1.0937

In sample 2, τ(1) at trim 32 moved by 0.016 % and the code error with it, from 4.342 to 4.356 %.
The same move follows from a nodeset of one logic node at its own operating value, so it is the
numerical resolution of that decay and not a change of the circuit's state (design note "Shared
starting point of the trim decays"). Every other τ moved by less than 0.01 %, well inside the
0.2 % that a τ may move between the two runs, and no trim code moved.

Every figure of comparator_offset is the same as before to the last printed digit. Samples 13, 18
and 20, which failed under the 2 ns limit, ran through on their decks of that run with the limit
back at 0.5 ns (offsets 0.26855, −1.08165 and 0.56395 mV).
All 30 samples of ``signoff sim signoff/lewleak.toml comparator_offset --corner tt --samples 30 -j 2``
then ran through, with a σ of 0.94613 mV, the 0.946 mV of the make check above, in 2634 s of user
time.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - sample 1
     - sample 2
     - sample 3
   * - supply
     - 1.2
     - 1.2
     - 1.2
     - 1.2
   * - tup
     - 6.50825e-07
     - 6.70825e-07
     - 7.1081e-07
     - 6.10819e-07
   * - tdown
     - 1.3508e-06
     - 1.3308e-06
     - 1.29079e-06
     - 1.39079e-06
   * - vup
     - 0.250636
     - 0.250942
     - 0.251538
     - 0.250038
   * - vdown
     - 0.249601
     - 0.249907
     - 0.250505
     - 0.249002
   * - offset_mv
     - 0.1186
     - 0.4241
     - 1.02125
     - -0.4802
   * - hysteresis_mv
     - 1.0352
     - 1.0352
     - 1.0335
     - 1.0356

The CPU times below are the user time of each ``signoff sim`` with its children, from
``/usr/bin/time``, on this machine while other runs kept it at a load of about 8 to 10. The runs
with three samples also run the nominal tt sample of tau_trim. Of the runs with three samples,
tau_trim before and comparator_offset after ran two samples at a time (``-j 2``) and the other two
one at a time, which loads the machine differently, so the figures carry some tens of percent of
scatter.

.. list-table::
   :header-rows: 1

   * - Run
     - Before
     - After
   * - tau_trim, tt
     - 142 s
     - 121 s
   * - tau_trim, slow_cold
     - 269 s
     - 226 s
   * - tau_trim, fast_hot
     - 208 s
     - 136 s
   * - tau_trim, tt with three samples (four runs)
     - 827 s
     - 517 s
   * - comparator_offset, tt
     - 115 s
     - 85 s
   * - comparator_offset, tt with three samples
     - 389 s
     - 240 s

The runs with one sample and with three disagree on the size of the saving, so it is better taken
from what each run no longer does. A tau_trim sample at tt spends about a quarter less, from the
nine netlist readings of about 3 s and the eight operating points from scratch that it saves,
which comes to about 1100 s over the 30 samples. comparator_offset needs 19 % fewer Newton
iterations, about 500 s over its 30 samples. Together that is about 1600 s, less than a tenth of
the 21,700 s above, and the sum stays far over the 10,800 s of the budget.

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

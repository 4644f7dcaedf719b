Open rows
=========

A row that is not met stays on signoff/pending with its best figure, and ``make check`` prints the
list. This page keeps the attempts made on each such row, with the run that gave each figure, and
on the pulse train's time points, which left the list last. Study runs of one bench were made with ``signoff sim CONFIGURATION BENCH --corner CORNER
--samples 0`` on the revision named.

Law error at code 8 (neuron_code8_law)
--------------------------------------

The row compares the code-8 interval under a 20 MHz input with the LIF law for the nominal
2 pF, 2 uS and 20 fC, which gives 0.853 us. The neuron fires on the input pulse that takes vmem
over the threshold, so the interval moves in whole 50 ns input periods (5.9 % of it), and the law
lies just above 17 periods.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Run
     - Interval
     - Law error
   * - default code 28 (2.03 pF at code 1)
     - pulse_train_code8 at tt, make check of 26c261f
     - 0.800 us
     - 6.23 %
   * - the model with the neuron's own parameters at code 28
     - model_variants_code8 at tt (benches/model_variants.toml) on c377a5b with the bench added
     - 0.800 us
     - 6.23 %
   * - as above, with the membrane put back to 2 pF, or a flat 2 uS conductance
     - as above
     - 0.850 us
     - 0.37 %
   * - as above, with the membrane 1 % to 5 % larger than characterised
     - as above
     - 0.850 us
     - 0.37 %
   * - the charge, the trip offset or the offset current put back to nominal
     - as above
     - 0.800 us
     - 6.23 %
   * - trim code 29, one step above the default
     - pulse_train_code8 at tt on c377a5b with the trim word changed
     - 0.8325 us
     - 2.42 %
   * - trim code 30
     - as above
     - 0.840 us
     - 1.54 %
   * - default code 30
     - pulse_train at tt and slow_cold on a8beec4 with the default code changed
     - –
     - not kept: the code-2 train's first attempt stopped

The model reproduces the transistor figure exactly, and only the membrane and the conductance's
curvature move it. At code 8 the membrane is 1.927 pF, 5 % under its 2.03 pF at code 1, because
the dummies stand in for more than the units' channel charge (design note "Dummies sized from the
plan's channel estimate"), and 1 % more is enough for the 17th pulse to be needed. Code 28 put τ(1)
at tt 0.75 % over the specification's 8 us and τ(8) 4.6 % under its 1 us. Code 30 puts both 2.6 to
2.7 % inside their limits at tt (tau_codes on 10fb473 at tt: τ(1) 8.21 us, τ(8)
0.973 us, 2.068 pF at code 1 and 1.964 pF at code 8) and gives the code-8 interval 1.54 %. The
trimmed figures do not depend on the default code, because tau_trim picks its code from the τ(1)
measured there.

The default code was moved to 30 and taken back. At code 30 the code-2 pulse train's first attempt
(design note "Step control of the code-2 pulse train") stopped with a timestep failure at 9.80 us
at tt (node vrest, after 31349 points) and at 9.04 us at slow_cold (node spike_n, after 28117
points). The gear repeats were stopped unfinished. The repeat alone took 58218 points at fast_hot
in the make check of 26c261f, so both corners would have gone over the 50000 points of
pulse_train_points. Which decision stops
the first attempt moves with every change of the netlist, and a step control for code 30 was not
searched. The row stays on the list at 6.23 %.

Spike-time offset from the model at fast_hot (model_agreement_worst_offset)
---------------------------------------------------------------------------

At fast_hot the model's spikes come 5 to 7 clock cycles before the transistor neuron's from the
first spike on, and the model fires a 13th spike in the 14 us train where the transistors fire 12.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Run
     - Spikes, model
     - Median offset
     - Worst offset
   * - characterisation and transistor run at trapezoidal 0.5 ns, reltol 1e-4
     - model_agreement at fast_hot, make check of 26c261f
     - 12, 13
     - 7.0 cycles
     - 18.0 cycles
   * - transistor run at the clocked runs' first attempt (trapezoidal 1 ns, reltol 1e-3,
       chgtol 3e-15)
     - model_agreement at tt, slow_cold and fast_hot on c377a5b with the bench's step control changed
     - 12, 13
     - 7.0 cycles
     - 18.0 cycles
   * - the model with one parameter changed, against the transistor record of the run above
     - model_variants_agreement at fast_hot on c377a5b with the bench added
     - see below
     -
     -
   * - default trim code 30 in place of 28 (not kept, see Law error at code 8)
     - model_agreement at tt, slow_cold and fast_hot on 10fb473
     - 12, 12
     - 7.0 cycles
     - 9.0 cycles

The second attempt also cut the bench's CPU time by about a third (1718, 1792 and 1727 s at tt,
slow_cold and fast_hot on a loaded machine), but at slow_cold it let the logic change state five
times away from a clock edge (stray_events 5), with a median offset of 22 cycles, so the bench
keeps its 0.5 ns step.

The model's parameters at fast_hot are 1.803 pF, 2215 nS at 50 mV, 19.97 fC, 1.05 mV of trip offset
and 7.9 nA of offset current into the membrane. Changed one at a time in the model, each against
the same transistor record:

.. list-table::
   :header-rows: 1

   * - Model
     - Spikes
     - Median offset
     - Worst offset
   * - as characterised
     - 13
     - 7.0 cycles
     - 18.0 cycles
   * - membrane 3 % larger
     - 12
     - 0.5 cycles
     - 2.0 cycles
   * - conductance 5 % larger
     - 12
     - 0.5 cycles
     - 2.0 cycles
   * - trip point 1 mV higher
     - 12
     - 0.5 cycles
     - 2.0 cycles
   * - charge 3 % smaller
     - 12
     - 4.5 cycles
     - 12.0 cycles
   * - no offset current
     - 12
     - 4.5 cycles
     - 19.0 cycles
   * - offset current reversed
     - 11
     - 15.5 cycles
     - 27.0 cycles

A change of 3 % in the membrane, 5 % in the conductance or 1 mV in the trip point brings the model
onto the transistor record, so the model at fast_hot lay one such error from agreement. Which of
its measurements carries the error is not found. The membrane and the conductance are measured on
the idle neuron with the clock stopped, and the trip point on the running neuron.

With the default code at 30 the membrane is 1.9 % larger on both the model and the transistors,
and the two records agreed at every corner: 11, 11 and 12 spikes on either side at tt, slow_cold
and fast_hot, median offsets of 2.0, 1.0 and 7.0 cycles and worst offsets of 6.0, 2.0 and 9.0
cycles, with no stray event and 70551, 66801 and 71882 accepted points. Code 30 was not kept for
the pulse train's step control, so the row stays on the list at 18.0 cycles. The fast_hot median
of 7.0 cycles against the row's 8 at code 30 shows how little margin the model keeps there.

Untrimmed time-constant spread over the samples (tau_code1_mismatch)
--------------------------------------------------------------------

The row holds σ/mean of the untrimmed τ(1) over the 30 samples at tt at 3 %. Every unit shares the
servo's gate, so the servo's input offset moves every code alike, at about 4 % of G per mV (design
note "Time-constant spread from the servo offset").

.. list-table::
   :header-rows: 1

   * - Attempt
     - Run
     - σ/mean of τ(1)
   * - servo input pair 5 um × 5 um a side
     - tau_codes, 10 samples at tt, schematic
     - 5.5 %
   * - input pair 20 um × 2.5 um a side, load of two series devices
     - tau_codes, 30 samples at tt, extracted core, three layouts
     - 2.38 %, 2.50 % and 2.91 %
   * - as above, with the trim in the core and its samples in tau_trim
     - tau_trim, 30 samples at tt, make check of 26c261f
     - 3.01 %
   * - as above, the decays of a sample sharing their start (design note "Shared starting
       point of the trim decays")
     - tau_trim, 30 samples at tt, signoff sim on ae3662b
     - 3.015 %
   * - as above, default code 30 (not kept)
     - tau_trim, 30 samples at tt, signoff sim on a8beec4
     - 3.023 %

Only the first change was a design change aimed at this row. The later figures follow layout
changes elsewhere in the core, which reorder the extracted devices, so the fixed seeds draw other
samples. The servo's lock error accounts for about 2.5 % and the code-1 unit against the replica
for about 1.2 %. After trim every sample lies between 8.08 and 8.19 us, τ(8) between 0.946 and
0.983 us, and the worst code error is 7.46 % (the run on ae3662b). A larger input pair would
cut the lock error, but it adds gate capacitance on m and mid near the servo's crossover and has
not been tried.

Time points of the fast, hot pulse train (pulse_train_points)
-------------------------------------------------------------

The row bounds the accepted time points of the code-2 pulse train at 50000. At fast_hot the
trapezoidal first attempt stopped with a timestep failure at a clock edge near 5.38 us, and the gear
repeat ran the train through, so the two attempts together accepted 75569 points (make check of
26c261f). The code-2 train's first attempt now adds xmu 0.45 to the trapezoidal rule, and the three
corners run through at their first attempt with 39793, 38681 and 39250 points at tt, slow_cold and
fast_hot, no stray event and no early spike (design note "Step control of the code-2 pulse
train"), so the row has left the list.

Servo gate (servo_gate)
-----------------------

The range bit of the design note "Lowering the servo gate" is not in the signed-off circuit, so at
ss, 1.08 V, 125 °C with rppd bcs the gate still needs 0.936 V, with 21.7 dB of loop gain and
37.7 kHz of crossover against 30 dB and 50 kHz.

A first cut of the range bit was built and drawn on a copy of the core: units of seven 0.15 um ×
9.6 um segments with a 0.3 um / 0.13 um switch across the two at the source end, and a sense that
compares vg with a diode of unit segments on vrest fed by (vtop − vrest) across 200 kΩ of rppd,
about 3.2 uA in all. The core's DRC and LVS passed, and leak_dc and servo_loop gave:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Range bit
     - vg
     - Spread from rest
     - Loop gain
     - Crossover
   * - ss_1v08_125_bcs, schematic and drawn core
     - set
     - 0.838 V
     - 14.2 %
     - 38.9 dB
     - 71.6 kHz (drawn)
   * - ff_1v32_m40_wcs, schematic and drawn core
     - clear
     - –
     - 31.7 %
     - 63.8 dB
     - 267 kHz (drawn)

On the schematic every one of the 32 crossings met vg, 32 % and 30 dB with 50 kHz. It is not
taken into the product for three faults. tau_codes at fast_hot stopped on a singular matrix at its
rest operating point, so that corner has no time constants. The sense's two margins sum to only 10
to 19 mV at the hot crossings with high-resistance passives, against about 80 mV aimed at, and at
slow_cold τ(1) at 50 °C came out 7 % over its 27 °C figure, which points to the bit changing state
inside the decay. τ(8) falls about 5 % when the bit sets, and tau_drift rose from 0.51 % to 5.3 % at
tt and to 7.34 % at slow_cold, inside the 15 % limit and close to the 8 % stretch aim. The sense's
hysteresis and the match of array and replica in both states are the next steps.

One-off runs
============

These runs cover crossings of the specification's ranges that no sign-off corner holds, and
statistics too long for CI. ``make crossings`` runs each block's shortest bench at every crossing
with the configuration benches/crossings.toml, which takes the cells, benches and rows of the
sign-off and adds the crossings and a few rows of its own. Benches that use the core simulate its
extracted netlist, and the other blocks their schematics. mirror_dc, input_charge, reset_switch
and ctrl_sequence do not use the core. leak_dc measures the spread from 1 mV above rest, and
comparator_decide was run on the core with the redrawn latch
(doc/notes/comparator_layout_coupling.rst).

Crossings
---------

A crossing is named after its process (ss, ff, sf or fs, NMOS first), supply (1v08 or 1v32),
temperature (m40 or 125) and passive corner (wcs or bcs for rppd and cap_cmim), for example
ff_1v32_m40_wcs. All 32 combinations are run. The table gives, for each row, the worst value over
the crossings and where it lies, and the range of the 32 values.

.. list-table::
   :header-rows: 1

   * - Bench
     - Row
     - Limit
     - Worst
     - At
     - Range
   * - mirror_dc
     - mirror_error
     - ≤ 3 %
     - 0.84 %
     - ff_1v32_125_wcs
     - 0.40 to 0.84 %
   * - mirror_dc
     - mirror_overhead
     - ≤ 3 uA
     - 1.19 uA
     - ff_1v32_m40_wcs
     - 0.98 to 1.19 uA
   * - input_charge
     - input_charge
     - ≤ 10 %
     - 1.04 %
     - sf_1v08_m40_wcs
     - 0.00 to 1.04 %
   * - input_charge
     - input_output_resistance
     - ≥ 100 MΩ
     - 5.38 GΩ
     - ff_1v08_125_wcs
     - 5.38 to 75.2 GΩ
   * - input_charge
     - input_injection
     - ≤ 1 fC
     - 0.23 fC
     - sf_1v08_125_wcs
     - 0.10 to 0.23 fC
   * - reset_switch
     - reset_on_resistance
     - ≤ 10 kΩ
     - 9.48 kΩ
     - ss_1v08_125_wcs
     - 2.90 to 9.48 kΩ
   * - reset_switch
     - reset_leakage
     - ≤ 125 pA
     - 45.7 pA
     - ff_1v08_125_wcs
     - 0.001 to 45.7 pA
   * - ctrl_sequence
     - ctrl_single_spike
     - exactly 1
     - 1
     - every crossing
     - 1
   * - ctrl_sequence
     - ctrl_spike_gap
     - ≥ 180 ns
     - 200 ns
     - every crossing
     - 200 ns
   * - ctrl_sequence
     - ctrl_reset_unknowns
     - 0
     - 0
     - every crossing
     - 0
   * - leak_dc
     - leak_conductance_spread
     - ≤ 35 %
     - 34.6 %
     - ff_1v32_m40_wcs
     - 11.1 to 34.6 %
   * - comparator_decide
     - comparator_decide
     - ≤ 5 ns
     - 4.24 ns
     - ss_1v08_m40_bcs
     - 0.99 to 4.24 ns
   * - comparator_decide
     - preamp_gain
     - ≥ 8
     - 9.89
     - sf_1v08_125_bcs
     - 9.89 to 18.4
   * - servo_loop
     - servo_phase_margin
     - ≥ 45 °
     - 49.0 °
     - ff_1v32_m40_wcs
     - 49.0 to 87.8 °
   * - servo_loop
     - servo_crossover (held at fast_hot only)
     - ≥ 50 kHz
     - 37.1 kHz
     - ss_1v08_125_bcs
     - 37.1 to 296 kHz
   * - servo_startup
     - servo_startup
     - ≤ 20 us
     - 8.87 us
     - ss_1v32_125_bcs
     - 5.93 to 8.87 us

comparator_decide was run on the core with the redrawn latch (``make crossings``). The servo runs
were made on the drawn core before the latch was redrawn, and their figures at every crossing,
with the reason why the crossover falls below 50 kHz at 1.08 V, 125 °C with low-resistance
passives, are in doc/notes/servo_crossings.rst. The sign-off holds the crossover row at fast_hot
only, where it is 59.8 kHz.

Failures met at the crossings, each mended and kept as a row or listed here:

- comparator_decide stopped with a timestep failure at fs_1v32_m40_wcs on a falling clock edge,
  while an ideal 4 uA source fed the comparator's tail. The bench now biases the comparator
  through the core from the mirror bank (doc/notes/comparator_decide_crossing.rst), and decides in
  1.32 ns with a preamp gain of 18.4 there. Own row comparator_decide_fast_slow_cold.
- servo_startup stopped on the schematic at fs_1v32_m40_bcs during the supply ramp. The bench now
  draws the ramp in 200 pieces (doc/notes/servo_startup_timestep.rst). Own row
  servo_startup_fs_cold.
- On the first drawn core the comparator stuck in one state at 11 hot or high-supply crossings,
  through the coupling of the latch's switching nets onto the preamp outputs. The latch was
  redrawn (doc/notes/comparator_layout_coupling.rst), and in the run above the comparator decides
  within 4.24 ns at all 32 crossings.

Gate headroom against temperature
---------------------------------

The servo gate vg was read from the operating point of the idle neuron at code 1 from −40 to
125 °C in 15 °C steps, at ss and 1.08 V with either passive corner (bench vg_sweep, own row
gate_headroom). The servo's output can reach vdd − 0.1 V = 0.98 V.

.. list-table::
   :header-rows: 1

   * - Crossing
     - vg at −40 °C
     - vg at 20 °C
     - vg at 125 °C
     - Headroom at 125 °C
   * - ss_1v08_125_bcs
     - 0.778 V
     - 0.814 V
     - 0.936 V
     - 44 mV
   * - ss_1v08_125_wcs
     - 0.740 V
     - 0.762 V
     - 0.846 V
     - 134 mV

The gate stays inside the output range at the worst crossing, but there it leaves the servo's
output source too little voltage for its gain (doc/notes/servo_crossings.rst). The study of a lower
gate is in doc/notes/servo_gate_study.rst. This run was made on the drawn core before the
comparator's latch was redrawn, and leak_dc's vg at every crossing is in the next section.

Conductance spread from rest
----------------------------

The spread is widest where the leak's overdrive is lowest. The servo sets β·Veff to the
conductance that R_ref gives, so Veff is smallest where β is largest (fast NMOS, −40 °C) and R_ref
largest (rppd wcs). leak_dc measures it from 1 mV above rest in 1 mV steps, because the
specification's span starts at rest, and prints the servo gate at code 1. On the extracted core it
gives 34.6 % at ff_1v32_m40_wcs against 35 %, and seven cold crossings with high-resistance
passives lie above 32 %. The fast, cold crossing with high-resistance passives is held as the own
row leak_spread_fast_cold. The choice that lowers the gate at the hot end and the spread at the cold
end together is in doc/notes/servo_gate_study.rst.

Run: ``signoff sim benches/crossings.toml leak_dc --samples 0 -j 2 --corner CROSSINGS`` on the
extracted core of 2d9aea5. The spread is the larger of codes 1 and 8, and G is at code 1.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Spread from rest
     - G at 50 mV
     - vg
   * - ff_1v08_125_bcs
     - 12.5 %
     - 280 nS
     - 0.766 V
   * - ff_1v08_125_wcs
     - 15.6 %
     - 228 nS
     - 0.679 V
   * - ff_1v08_m40_bcs
     - 29.5 %
     - 282 nS
     - 0.621 V
   * - ff_1v08_m40_wcs
     - 34.5 %
     - 231 nS
     - 0.586 V
   * - ff_1v32_125_bcs
     - 12.6 %
     - 280 nS
     - 0.766 V
   * - ff_1v32_125_wcs
     - 15.6 %
     - 228 nS
     - 0.679 V
   * - ff_1v32_m40_bcs
     - 29.5 %
     - 282 nS
     - 0.621 V
   * - ff_1v32_m40_wcs
     - 34.6 %
     - 231 nS
     - 0.586 V
   * - fs_1v08_125_bcs
     - 12.0 %
     - 276 nS
     - 0.809 V
   * - fs_1v08_125_wcs
     - 14.9 %
     - 226 nS
     - 0.720 V
   * - fs_1v08_m40_bcs
     - 28.9 %
     - 281 nS
     - 0.660 V
   * - fs_1v08_m40_wcs
     - 33.9 %
     - 230 nS
     - 0.624 V
   * - fs_1v32_125_bcs
     - 12.0 %
     - 277 nS
     - 0.809 V
   * - fs_1v32_125_wcs
     - 14.9 %
     - 226 nS
     - 0.720 V
   * - fs_1v32_m40_bcs
     - 28.9 %
     - 281 nS
     - 0.660 V
   * - fs_1v32_m40_wcs
     - 33.9 %
     - 230 nS
     - 0.624 V
   * - sf_1v08_125_bcs
     - 11.5 %
     - 273 nS
     - 0.894 V
   * - sf_1v08_125_wcs
     - 14.3 %
     - 224 nS
     - 0.804 V
   * - sf_1v08_m40_bcs
     - 27.7 %
     - 281 nS
     - 0.739 V
   * - sf_1v08_m40_wcs
     - 32.6 %
     - 230 nS
     - 0.701 V
   * - sf_1v32_125_bcs
     - 11.4 %
     - 274 nS
     - 0.896 V
   * - sf_1v32_125_wcs
     - 14.3 %
     - 225 nS
     - 0.804 V
   * - sf_1v32_m40_bcs
     - 27.7 %
     - 281 nS
     - 0.739 V
   * - sf_1v32_m40_wcs
     - 32.6 %
     - 230 nS
     - 0.701 V
   * - ss_1v08_125_bcs
     - 11.2 %
     - 271 nS
     - 0.936 V
   * - ss_1v08_125_wcs
     - 13.9 %
     - 223 nS
     - 0.846 V
   * - ss_1v08_m40_bcs
     - 27.2 %
     - 281 nS
     - 0.778 V
   * - ss_1v08_m40_wcs
     - 32.0 %
     - 230 nS
     - 0.740 V
   * - ss_1v32_125_bcs
     - 11.1 %
     - 273 nS
     - 0.940 V
   * - ss_1v32_125_wcs
     - 13.9 %
     - 224 nS
     - 0.846 V
   * - ss_1v32_m40_bcs
     - 27.1 %
     - 281 nS
     - 0.778 V
   * - ss_1v32_m40_wcs
     - 32.0 %
     - 230 nS
     - 0.740 V

Time constant over mismatch
---------------------------

The 30-sample runs at tt belong to the sign-off through tau_trim, which trims each sample at
27 °C before it measures the eight codes (own rows tau_code1_mismatch, tau_code_error_mismatch,
trim_tau_code1_mismatch and trim_tau_code8_mismatch). The split of the untrimmed τ(1)'s spread into
the servo's lock error and the code-1 unit's ratio is in doc/notes/servo_offset_mismatch.rst. After
trim no sample misses a row, and the untrimmed spread misses its own row by 0.01 %.

.. list-table:: tau_trim at tt over the configuration's 30 samples, in the make check of 26c261f
   :header-rows: 1

   * - Figure
     - Least
     - Greatest
     - Worst sample
   * - τ(1) untrimmed
     - 7.592 us
     - 8.530 us
     - σ/mean 3.01 %, unmet against 3 %
   * - trim code
     - 23
     - 35
     -
   * - τ(1) after trim
     - 8.082 us
     - 8.186 us
     - 4 and 11
   * - τ(8) after trim
     - 0.946 us
     - 0.983 us
     - 13
   * - code error after trim
     - 2.99 %
     - 7.46 %
     - 9

An earlier run of 10 samples on the schematic, before the servo pair was resized and before the
trim, gave σ(τ(1)) of 5.5 % and code errors of 1.1 to 3.9 %.

Trim on the pins
----------------

A tester sees only the pins, so trim_pins measures τ(1) at the default trim with the clock
running. Ten input pulses at 20 MHz lift the membrane about 98 mV, and vth then falls in a linear
ramp until the neuron fires where vth meets the decay. A fast ramp meets it near 67 mV at 3.1 us
and a slow ramp near 32 mV at 8.3 us, and a third ramp without the burst gives the trip point of
the membrane at rest, from which both are counted. τ(1) follows from the two points, and the trim
from the same proportion to C as in tau_trim, aimed at 8.15 us. The bench has no row and runs
outside CI (``signoff sim signoff/lewleak.toml trim_pins --corner tt --samples 3``). First-spike
times under a constant input rate, the procedure first planned, fall on input pulses, which are
1 us apart at the rate that puts V∞ near the threshold at code 1.

The trapezoidal attempt at a 1 ns step let a logic state jump through on the rest ramp of sample 1,
where the latch decides on a fraction of a millivolt, so the ramps run with the step control of the
model's trip run.

.. list-table:: trim_pins against tau_trim at tt, mismatch samples 1 to 3
   :header-rows: 1

   * - Sample
     - Rest trip
     - τ(1) on the pins
     - Code on the pins
     - τ(1), tau_trim
     - Code, tau_trim
   * - 1
     - −1.74 mV
     - 7.498 us
     - 36
     - 8.163 us
     - 27
   * - 2
     - −1.54 mV
     - 7.588 us
     - 35
     - 8.192 us
     - 26
   * - 3
     - −2.14 mV
     - 7.561 us
     - 35
     - 8.162 us
     - 27

The pins read τ(1) about 8 % below tau_trim's fit, so the codes they pick lie about nine steps
high. On the three samples the ratio of the two is 1.088, 1.080 and 1.079. The local τ of the clock-stopped
decay between the same levels is only 1.6 % below its fit at tt, so most of the difference comes
with the running clock. A tester must therefore scale the pins' τ by a ratio taken on the nominal
die before it picks the code. On the nominal die the pins read 7.490 us against tau_trim's 8.117 us,
a ratio of 1.084. Scaled by it, the pins pick 27, 26 and 26, one step below tau_trim on sample 3,
where code 26 gives about 8.09 us by the same proportion to C. Each run took about 1,400 CPU-seconds.

CI time
-------

The wall time of ``make check`` and the CPU time of each bench are kept in doc/ci_time.rst.

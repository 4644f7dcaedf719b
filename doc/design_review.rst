Design review
=============

The plan was reviewed before design work, and a second review of the plan followed. Each finding
is kept below with its failing case, its severity, the fix taken and the bench or run that covers
it. Figures come from ``signoff sim signoff/lewleak.toml BENCH --corner CORNER`` unless a row says
otherwise.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-1
     - Unit and dummy capacitance on top of a 2 pF cap_cmim lowers the code-2 plateau and
       stretches τ(8), so the ISI misses the LIF law.
     - serious
     - The membrane totals 2.0 pF with the cap_cmim sized to the remainder (30.7 um x 30.7 um).
       G_u = 250 nS, R_ref = 500 kΩ.
     - tau_codes (cmem_pf, tau_code1, tau_code8), pulse_train (neuron_typical).
   * - DR-2
     - The plan's spread formula and overdrive let the conductance spread reach 35 to 46 % at
       slow_cold.
     - serious
     - Units of six 0.15 um x 10 um segments in series (60 um). Spread measured against
       G(50 mV) over 5 to 100 mV.
     - leak_dc at every corner (30.4 % at slow_cold). The crossing ff, −40 °C, rppd wcs gives
       32.9 % (doc/one_off_runs.rst).
   * - DR-3
     - At ss, 1.08 V and 125 °C the servo gate may need more than the supply allows, so the
       conductance clips and τ drifts.
     - serious
     - Servo output stage swings to within 0.1 V of vdd. vg was measured against temperature
       at ss and 1.08 V with both rppd corners. The highest gate voltage is 0.933 V (rppd bcs,
       125 °C), 47 mV inside the 0.98 V bound, so the range bit is not built.
     - tau_drift at slow_cold, servo_startup (vg_v), benches/vg_sweep.py one-off (recorded in
       doc/one_off_runs.rst).
   * - DR-4
     - MOS dummy capacitors tunnel nA into vmem, lift the rest point and make the neuron fire
       with no input at fast_hot.
     - serious
     - Dummies are cap_cmim, tied to vrest by an NMOS while their unit is off.
     - tau_codes (rest_offset_mv) at every corner, pulse_train at fast_hot.
   * - DR-5
     - An NMOS StrongARM cannot decide 1 mV at the low output level of a resistor-loaded
       preamp.
     - serious
     - PMOS-input StrongARM after a PMOS preamp of gain 10.9 to 18.
     - comparator_offset, comparator_decide (own rows preamp_gain and comparator_decide),
       pulse_train at slow_cold.
   * - DR-6
     - The servo crossover moves 5 to 6.5 times across corners, so either the phase margin at
       slow_cold or the start-up at fast_hot fails.
     - serious
     - Miller capacitor 0.73 pF, gate dummies on mid and a zero capacitor from vg to mid.
       58.0 ° at slow_cold, crossover 68.7 kHz at fast_hot.
     - servo_loop (servo_phase_margin, own row servo_crossover) and servo_startup at every
       corner.
   * - DR-7
     - Long units fall outside the model's length range, and narrow units mismatch too much for
       the code error.
     - minor
     - Segments of 10 um.
     - tau_codes at tt with 10 mismatch samples, outside CI: code error 1.1 to 3.9 %
       (doc/one_off_runs.rst).
   * - DR-8
     - At preamp gain 5 the comparator offset exceeds its budget.
     - minor
     - Preamp gain at least 8, large PMOS input pair.
     - comparator_offset_sigma (30 samples).
   * - DR-9
     - The logic samples a decision taken before the reset has pulled vmem down and fires
       twice.
     - minor
     - cmp is ignored while mem_rst is high and for one cycle after.
     - ctrl_sequence (own rows ctrl_single_spike and ctrl_spike_gap), pulse_train. The RTL
       logic_bench is not built yet and stands in signoff/pending.
   * - DR-10
     - CI CPU time exceeds the plan.
     - minor
     - Whole-neuron benches of 20 us, short fault benches.
     - CI wall time recorded in doc/one_off_runs.rst.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - A range bit set by a hysteretic sense of vg would stay set after cooling, because vg does
       not show Veff, and the spread at −40 °C would then reach 64 %.
     - serious for a range bit
     - Not applicable to this design. The measured gate voltage stays inside vdd − 0.1 V at ss,
       1.08 V and 125 °C with either rppd corner, so no range bit is built. A later range bit
       must compare vg with a reference that tracks the leak device's threshold, and leak_dc
       must then run at −40 °C from both states of the bit.
     - benches/vg_sweep.py one-off (doc/one_off_runs.rst).
   * - 2
     - The replica's channel capacitance from vg to M gives the servo a right-half-plane zero
       near its crossover.
     - serious
     - Four leak units with drain and source on mid and gate on vg take the same channel
       capacitance from vg as the replica's half-channels give M, and mid and M both see
       250 kΩ, so the coupling is common mode. A cap_cmim from vg to mid adds a
       left-half-plane zero.
       Without them the phase margin was −41.6 ° at slow_cold.
     - servo_loop, and the planted fault replica_without_mid_dummies, which must fail
       servo_phase_margin.

Findings of the review of corners, mismatch and the drawn core
---------------------------------------------------------------

A third review took the schematic neuron as it stood at all three corners, with the plan for the
drawn core, and worked the crossings, the mismatch run, the CI time and the benches through it.
Figures marked extracted come from the drawn core's extracted netlist with the other blocks on
their schematics.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-11
     - ``make check`` took 2075 s, 30 minutes of it in the slow_cold pulse_train, before the drawn
       core, the model and the logic flow were added.
     - serious
     - The slow_cold run had used a 0.5 ns step limit over 20 us. The window is now 12 us, which
       holds 8 spikes at slow_cold and 9 at tt and fast_hot (own row neuron_window_spikes). A 1 pS
       shunt on every node cut the matrix factoring at −40 °C thirty times. Each clocked run
       first tries trapezoidal integration at reltol 1e-3 and a 1 ns limit, and repeats a
       timestep failure with gear and Newton converged to reltol 1e-4; neuron_early_spikes still
       guards against a flip-flop jumping state. pulse_train at slow_cold takes 459 s, at tt 451 s
       and at fast_hot 508 s, each at its first attempt. The comparator offset ramp was cut to
       ±5 mV, which halves its CPU time. doc/notes/pulse_train_timestep.rst holds the step
       control study, and doc/ci_time.rst the CPU time of each bench and the wall time of
       ``make check``.
     - Own rows pulse_train_points (≤ 50000), pulse_train_code8_points (≤ 30000) and
       static_power_points (≤ 8500) on the accepted time points that each clocked run prints
       (31826, 21892 and 6387 at their worst corners); ``.ci/run`` on a clean clone with an empty
       HOME took 1233 s with the extracted core (doc/ci_time.rst).
   * - DR-12
     - τ(1) varied by 5.5 % (σ over 10 samples) against 2 % budgeted for the servo offset.
     - serious
     - The spread was split over 30 samples into the servo's lock error and the code-1 unit's
       ratio to the replica's mean unit. The lock error explains 97 % of the variance. The servo
       pair went from W/L = 1 (25 um²) to W/L = 8 (50 um², gm/Id 26 /V at tt), and its load
       mirror to two 2 um x 10 um devices in series a side in strong inversion, placed
       common-centroid. σ/mean of τ(1) fell to 2.38 %, and the worst code error in any sample
       to 3.33 % (extracted, tt). On the core with the redrawn latch, whose fixed seeds give
       other draws, the ``make check`` run gives 2.91 % and 3.94 %, with the lock error's share
       at 78 %: the servo offset (0.64 mV σ) is still the largest term, and the 3 % row holds
       by 0.09 %.
     - Own rows tau_code1_mismatch (σ/mean ≤ 3 %) and tau_code_error_mismatch (≤ 10 % in every
       sample), tau_codes at tt over 30 samples. doc/notes/servo_offset_mismatch.rst.
   * - DR-13
     - At crossings that no CI corner holds, block benches stopped with timestep failures, so
       the blocks were not shown working there.
     - serious
     - Three cases, each mended in the circuit's bias or the bench's source, never in the
       stimulus. comparator_decide stopped at fs, 1.32 V, −40 °C with rppd wcs on a falling clock
       edge, because an ideal 4 uA source fed the tail: the bench now biases the comparator
       through the core from the mirror bank (doc/notes/comparator_decide_crossing.rst). The
       servo start-up stopped on the schematic at fs, 1.32 V, −40 °C with rppd bcs during the
       supply ramp, whose single straight edge the bench now draws in 200 pieces so that every
       piece end is a breakpoint (doc/notes/servo_startup_timestep.rst). On the first drawn
       core the comparator stuck in one state at 11 hot or high-supply crossings, fast_hot
       among them, through the coupling of the latch's switching nets onto the preamp outputs:
       the latch was redrawn with mirror-symmetric halves and the preamp outputs on their own
       tracks (doc/notes/comparator_layout_coupling.rst).
     - ``make crossings`` and the servo runs at all 32 crossings, recorded in
       doc/one_off_runs.rst. Own rows comparator_decide_fast_slow_cold and
       servo_startup_fs_cold in benches/crossings.toml.
   * - DR-14
     - The servo's DC loop gain was 31 dB at ss, 1.08 V, 125 °C, a lock error near 0.6 %.
     - minor
     - servo_loop now breaks the loop at the amplifier's output, where every path of the servo
       passes, and prints the DC loop gain: 58.9 dB at tt, 64.1 dB at slow_cold and 39.9 dB at
       fast_hot (extracted). The lowest, 21.7 dB at the crossing ss, 1.08 V, 125 °C with
       low-resistance passives, leaves a lock error of 0.29 mV (about 1.1 % of G), inside the
       drift's budget, so the gain is not raised further.
     - servo_loop at every corner and crossing (doc/notes/servo_loop_break.rst,
       doc/notes/servo_crossings.rst); tau_drift.
   * - DR-15
     - The conductance spread reached 32.9 % at ff, −40 °C, rppd wcs, against 35 %.
     - minor
     - None needed. The servo fixes β·Veff at the conductance that R_ref sets, so the overdrive
       is lowest where β is highest (ff, −40 °C) and R_ref largest (rppd wcs). The spread goes as
       about 0.0475 n / (Veff − 0.025 n), so that crossing sets it. The extracted core gives
       32.8 % there.
     - Own row leak_spread_fast_cold at ff_1v32_m40_wcs in benches/crossings.toml.
   * - DR-16
     - comparator_offset took lewleak_comparator from its own file, which would bypass the
       drawn core.
     - serious
     - comparator_offset and comparator_decide drive the comparator through lewleak_core, with
       vmem forced through a source impedance and the leak at code 1.
     - comparator_offset_sigma on the extracted core, 30 samples at tt: 0.88 mV against 5 mV
       in the ``make check`` run of doc/ci_time.rst, with the ramp cut to ±5 mV about the
       threshold to halve its CPU time (doc/ci_time.rst).
   * - DR-17
     - The servo's nulling resistor and input pair did not match their comments.
     - minor
     - Sized to the comments: seven rppd segments of 0.5 um x 100 um (about 360 kΩ against
       1/gm2 near 94 kΩ, so the zero sits in the left half plane near 0.44 MHz), and the pair at
       W/L = 8 with gm/Id 26.1 /V at tt. Phase margin 66.0 ° at tt, 55.8 ° at slow_cold and
       74.8 ° at fast_hot, crossover 59.8 kHz at fast_hot (extracted).
     - servo_loop at every corner; at least 49.0 ° at every crossing.
   * - DR-18
     - τ(8) and τ(1) held by 1.1 % and 1.5 %, and the drawn wiring on vmem would replace the
       schematic's 20 fF estimate.
     - serious
     - The extracted wiring puts 76 fF on vmem, not 20 fF, and connected units added their dummy
       nodes' wiring back to vmem, which lowered τ(1)/τ(8). The dummy caps now sit over their own
       switches, and C_mem (cap_cmim) was sized from the extracted capacitance to 30.12 um
       square. On the core with the redrawn latch τ(1) = 8.078 us and τ(8) = 0.992 us with
       2.033 pF on vmem and a code error of 1.76 % (extracted, tt), about 0.9 % inside each bound.
     - tau_codes on the extracted core (tau_code1, tau_code8, cmem_pf).
       doc/notes/extracted_code_ratio.rst.
   * - DR-19
     - A 100 mV reset step kicked the gate line by 11.3 mV at code 8.
     - minor
     - The decoupling capacitor went from 20 um to 40 um square. The dip at code 8 is 7.85 mV on
       the extracted core, still over the 3 % budget, because the units' own gates carry most of
       the gate line's 4.2 to 5.0 pF. It lasts about 80 ns at full depth against τ = 1 us, and
       its effect on the interval is held by a row.
     - gate_kick, run outside CI (doc/notes/gate_kick.rst); own row neuron_code8_law on the
       pulse_train_code8 case at tt.
   * - DR-20
     - mirror_dc fed iref from vdd, so overhead_ua counted the reference.
     - minor
     - iref comes from its own supply. The overhead is 1.08 uA at tt and at most 1.19 uA over
       all crossings (ff, 1.32 V, −40 °C).
     - mirror_dc (own row mirror_overhead).
   * - DR-21
     - The comparator benches biased the tail from an ideal 4 uA source.
     - minor
     - Both benches take ib_pre from lewleak_mirror, fed by a 1 uA reference, as in the neuron.
     - comparator_decide, comparator_offset_sigma.
   * - DR-22
     - static_power left out the clock pin's power.
     - minor
     - static_power adds the clock source's power, counted as the charge that a CMOS driver on
       vdd pushes into the clock pin while the clock rises and stays high, times vdd. At tt the
       neuron draws 31.2 uW from vdd and the clock pin 2.36 uW, 33.6 uW in all against 50 uW
       (``signoff sim signoff/lewleak.toml static_power --corner tt`` on the extracted core,
       6387 accepted time points).
     - static_power at tt.
   * - DR-23
     - While rst_n was low the flip-flops cleared mem_rst, so the reset switch was open and input
       pulses during reset charged the membrane toward rest + 0.8 V at code 1.
     - minor
     - Reset sets mem_rst and leaves the hold-off count at the tail of a spike's sequence, so the
       membrane is held at rest throughout reset and cmp is ignored for one cycle after release.
       Benches that hold the neuron in reset to measure the membrane now hold the reset switch
       open on its own gate. With the input running through five pulses of reset, pulse_train
       at tt shows the membrane 3.79 mV above rest (48.0 mV with the earlier logic, same bench
       and corner).
     - ctrl_sequence (own row ctrl_reset_holds_membrane, every corner), pulse_train (own row
       neuron_reset_holds, every corner), logic_bench's reset cases.

Findings of the review of the complete neuron
---------------------------------------------

A fourth review read the completed neuron, its layout, benches, datasheet and notes, with one
clean-clone CI run, seven crossings outside the three CI corners, a stimulus for the model that
the project had not seen, and ``make`` in a fresh clone.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-24
     - Over the 30 mismatch samples at tt, 22 missed one end of the 1 to 8 us range, because the
       servo's lock error scales every code alike; across the corners τ(1) ran from 6.56 us
       (fast_hot) to 9.85 us (slow_cold).
     - serious
     - A six-bit trim of the membrane capacitance (lewleak_trim, in the drawn core), chosen per die
       at 27 °C by the command bench tau_trim, with the dummies' excess raised.
     - tau_trim in the make check of 26c261f: trim codes 29, 11 and 53 at tt, slow_cold and fast_hot, τ(1) 8.10 to 8.13 us,
       τ(8) 0.918 to 0.993 us and the code error 1.96 to 9.40 % after trim; over the 30 samples at
       tt τ(1) 8.08 to 8.19 us, τ(8) 0.946 to 0.983 us and the worst code error 7.46 %. The
       untrimmed τ(1) varies by 3.01 % (σ/mean) against the 3 % of its own row, which is listed
       as unmet.
   * - DR-25
     - model_agreement ran where each spike followed the third pulse after the dead time, so the
       count did not depend on G.
     - serious
     - model_agreement runs at code 8 and 50 mV on a 14 us train of 6 to 10 MHz, where the leak
       sets each interval. With the typical parameters, G scaled by 0.8 or 1.25 moves the model's
       count from 11 to 13 or 9. The bench prints the median and worst offset of each transistor
       spike from the model's nearest, and the change of the model's count with G scaled at its
       own corner's parameters (leak_sensitivity_pct).
     - tests/test_model_agreement.py; own rows model_agreement_median_offset (≤ 8 cycles) and
       model_agreement_worst_offset (≤ 17 cycles). In the make check of 26c261f: fast_hot 12
       spikes against the model's 13 (8.33 %), median offset 7.0 cycles and worst 18.0, listed
       as unmet, and the count moved by 7.7 % with G scaled; at tt and slow_cold (signoff sim on
       6c048fe, the same circuits) 0 % with median offsets of 1.0 and 5.0 cycles and worst of 9.0
       and 7.0, and the count moved by 8.3 and 9.1 %. The attempts on the worst offset are in
       doc/open_rows.rst.
   * - DR-26
     - At slow_cold the pulse train held two spikes 3.33 ns after a falling clock edge, printed
       by a stretch row only.
     - serious
     - The trapezoidal attempt of the clocked runs bounds the charge error of the small nodes at
       chgtol 3 fC (design note "Charge tolerance of the clocked runs"), and the clock wire between
       the blocks carries its estimated 5 fF (design note "Slow, cold pulse train stopped on the
       clock node"). The time-point rows are not raised; model_agreement's bound follows its train
       from 7 to 14 us at the same 6430 points a microsecond.
     - Own rows pulse_train_stray_events, pulse_train_code8_stray_events,
       model_agreement_stray_events and static_power_stray_events at every corner that each bench
       runs. In the make check of 26c261f every clocked run gave 0. The pulse train at fast_hot took 75569 points after
       its trapezoidal attempt stopped at clk. With xmu 0.45 in the code-2 train's first attempt
       (design note "Step control of the code-2 pulse train") the three corners took 39793,
       38681 and 39250 points at tt, slow_cold and fast_hot with no stray event.
   * - DR-27
     - At ss, 1.08 V, 125 °C, rppd bcs the gate needs 0.936 V and the loop gain falls to 21.7 dB;
       leak_dc started 5 mV above rest.
     - serious
     - leak_dc measures from 1 mV above rest in 1 mV steps and prints vg. The study of the gate
       (design note "Lowering the servo gate") rejects an isolated p-well on vrest (0.903 V,
       26.3 dB, and 35.9 % of cold spread) and longer or shorter units, and chooses a range bit
       across two of seven unit segments. The range bit is not built, and the gate is open in
       signoff/pending.
     - leak_dc from rest at every corner (22.0, 32.0 and 12.6 % at tt, slow_cold and fast_hot)
       and at the 32 crossings (11.1 to 34.6 %, doc/one_off_runs.rst).
   * - DR-28
     - The rest offset was the free asymptote of the decay fit.
     - minor
     - tau_codes prints rest_offset_mv from the idle neuron's operating point, one op a code, and
       the fit's asymptote as fit_asymptote_mv. The datasheet states that the fitted τ is an
       effective value over the decay.
     - tau_codes at every corner. In the make check of 26c261f: 0.43, 0.10 and 4.08 mV at tt, slow_cold and fast_hot.
   * - DR-29
     - tau_drift at slow_cold had a bump at 0 °C from the latch snapping on a stopped clock.
     - minor
     - The decays hold clk high, so the latch stays in its reset half, and tau_drift runs at eight
       temperatures from −40 to 125 °C (design note "Drift bump from the latch on a stopped
       clock").
     - tau_drift at every corner, with its plot. In the make check of 26c261f: 0.51, 0.79 and 0.25 % at tt, slow_cold and fast_hot, and 0.56 % at trim 63 at fast_hot.
   * - DR-30
     - The logic had no reset synchroniser, and no bench released rst_n as the datasheet asked.
     - minor
     - rst_n is asserted asynchronously and released through two flip-flops on clk, and mem_rst
       stays high until the release has passed them. The datasheet's 4 ns rule is dropped.
     - logic_bench releases rst_n at ten phases of the clock (0 failures, 0 reset unknowns);
       logic_flow's slacks; ctrl_sequence at every corner; pulse_train_code8 releases rst_n 0.7 ns
       into a clock edge. In the make check of 26c261f all passed.
   * - DR-31
     - spice.py searched the deck's text for the reset gate's node.
     - minor
     - spice.run takes reset_open from the idle benches.
     - tests/test_spice.py.
   * - DR-32
     - The cap_cmim plates covered the matched devices unevenly.
     - minor
     - Not built yet: it belongs to the drawn neuron, the next issue.
     - none yet
   * - DR-33
     - ``make`` in a fresh clone stopped before the core's layout existed.
     - serious
     - The neuron, logic and flow targets build the layout first.
     - ``make`` in a fresh clone of 1dda523 with an empty HOME ran through in 7.5 minutes and
       wrote build/plots/neuron_tt.png.
   * - DR-39
     - The static power was 50.9 uW at fast_hot.
     - minor
     - The logic's flip-flops take their clock through the kit's clock-gating cell only while cmp is
       high or the hold-off count runs, and the preamp's 4 uA tail is mirrored from a quarter-size
       diode (design note "Static power at the hot corner"). static_power prints each block's
       power at every corner.
     - static_power at every corner with each block's power; own row static_power_hot (≤ 50 uW at
       fast_hot) and the stretch row static_power_goal (20 uW at tt). In the make check of 26c261f 22.9, 18.8 and
       31.3 uW at tt, slow_cold and fast_hot; the control logic 0.89, 0.57 and 3.68 uW. The 20 uW
       goal is missed by 2.9 uW.

Findings of the review of the release-2 plan
--------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-34
     - A five-bit trim had a 2.3 % step, and its middle code missed τ(8) at tt.
     - serious
     - Six bits of about 18.8 fF (1.24 % of C at code 0); the default code 28 gives 2.03 pF on the
       extracted core.
     - tau_codes at the default code in the make check of 26c261f: τ(1) 8.06 us and τ(8) 0.954 us at tt, 2.03 pF. tau_trim
       prints the code and C, 1.505 pF at code 0 and 2.689 pF at code 63 at tt.
   * - DR-35
     - τ(1)/τ(8) could fall below 8 × (1 + step), so no trim code held both range rows.
     - serious
     - The array's dummies grew by about 68 fF in all, to 6.15 um squares, between the cold code
       error and the hot ratio (design note "Dummies sized from the plan's channel estimate").
     - tau_trim in the make check of 26c261f: τ(1)/τ(8) after trim 8.44, 8.83 and 8.16 at tt, slow_cold and fast_hot,
       both range rows and the code error held at every corner and in every sample.
   * - DR-36
     - No width of the servo's output source restores its gain at the hot crossing.
     - serious
     - Taken with DR-27: the range bit is chosen. A first cut met the gate, gain and crossover
       at the hot crossing and is not taken into the product (doc/open_rows.rst, "Servo gate").
     - servo_gate in signoff/pending.
   * - DR-37
     - The routed logic's LVS needs the flow's final netlist.
     - serious
     - For the drawn logic, the next issue.
     - none yet
   * - DR-38
     - The CI budget left out the slowdown of whole-neuron runs.
     - minor
     - A cap of 10,800 CPU-seconds, slowdown included.
     - doc/ci_time.rst. The CPU time of the make check of 26c261f is larger than the cap (doc/ci_time.rst).
   * - DR-40
     - ctrl_sequence on Magic's extraction of the routed logic did not finish in 30 minutes.
     - serious
     - For the drawn logic, the next issue.
     - none yet
   * - DR-41
     - The datasheet let a user tie rst_n high, expect a one-cycle decision, put n on the code
       pins and trim at the servo's start-up time.
     - minor
     - Words in the datasheet's Ports, Operation and characteristics.
     - none, a document change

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

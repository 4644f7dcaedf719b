Design notes
============

Each note records one design failure with its cause and fix. The table gives the block of each
note and whether its fix still stands. Where a figure of a note has moved since, the current value
is given.

.. list-table::
   :header-rows: 1
   :widths: 34 16 50

   * - Note
     - Block
     - State
   * - :doc:`dummy_sizing`
     - leak array
     - holds in its method. The dummies are now 6.15 um squares, sized for the trim's top code
       and the cold code error in the same note's later section
   * - :doc:`extracted_code_ratio`
     - leak array, membrane
     - holds in its method. C_mem is now 22.01 um square, because the trim's segments carry
       the rest of the membrane (design note "Trim plates left floating")
   * - :doc:`replica_gate_tunnelling`
     - replica
     - holds
   * - :doc:`servo_compensation`
     - servo
     - holds in its method. The Miller capacitor is now 30 um × 30 um (about 1.35 pF) with a
       700 um rppd nulling resistor, in place of the 22 um × 22 um of the note
   * - :doc:`servo_offset_mismatch`
     - servo
     - holds
   * - :doc:`servo_loop_break`
     - servo bench
     - holds
   * - :doc:`servo_crossings`
     - servo
     - holds
   * - :doc:`servo_gate_study`
     - servo, leak array
     - holds. The range bit that it chooses is not built yet
   * - :doc:`servo_startup_timestep`
     - servo bench
     - holds
   * - :doc:`servo_startup_clock_node`
     - servo bench
     - holds
   * - :doc:`gate_kick`
     - servo, leak array
     - holds
   * - :doc:`mirror_reference_headroom`
     - mirror bank
     - holds
   * - :doc:`preamp_resistor_loads`
     - comparator
     - holds
   * - :doc:`comparator_offset_timestep`
     - comparator bench
     - holds
   * - :doc:`comparator_decide_crossing`
     - comparator bench
     - holds
   * - :doc:`comparator_layout_coupling`
     - comparator layout
     - holds
   * - :doc:`cold_decay_latch_snap`
     - comparator, decay benches
     - superseded by :doc:`decay_latch_reset`: the decays hold clk high, so the latch no longer
       snaps; the node shunt stays
   * - :doc:`decay_latch_reset`
     - decay benches
     - holds
   * - :doc:`decay_shared_start`
     - trim decays
     - holds
   * - :doc:`core_layout_first_drc`
     - core layout
     - holds
   * - :doc:`ctrl_yosys_check`
     - control logic
     - holds
   * - :doc:`logic_reset_cmp_unknown`
     - control logic bench
     - holds. The release now passes the synchroniser's two rising edges first
   * - :doc:`logic_flow_pdn_width`
     - control logic flow
     - holds
   * - :doc:`logic_flow_density_rules`
     - control logic flow
     - holds
   * - :doc:`logic_flow_relative_dir`
     - control logic flow
     - holds
   * - :doc:`logic_flow_stale_stage`
     - control logic flow
     - holds
   * - :doc:`pulse_train_timestep`
     - clocked benches
     - holds in its cause. The step control is now that of :doc:`clocked_charge_tolerance`
   * - :doc:`clocked_logic_jumps`
     - clocked benches
     - superseded in its step control by :doc:`clocked_charge_tolerance` (chgtol 3 fC in the
       trapezoidal attempt)
   * - :doc:`clocked_charge_tolerance`
     - clocked benches
     - holds, with the clock wire's load of :doc:`clock_wire_load`. The code-2 pulse train adds
       xmu 0.45 to its trapezoidal attempt (:doc:`clocked_step_control`)
   * - :doc:`clocked_step_control`
     - code-2 pulse train
     - holds
   * - :doc:`clock_wire_load`
     - neuron netlist
     - holds
   * - :doc:`static_power_blocks`
     - static power
     - holds
   * - :doc:`trim_plate_leakage`
     - membrane trim
     - holds
   * - :doc:`model_idle_reset_closed`
     - model, idle benches
     - holds. The switch is now held open by spice.run's reset_open argument
   * - :doc:`model_trip_second_decision`
     - model
     - holds
   * - :doc:`model_agreement_threshold`
     - model
     - superseded: model_agreement now runs at code 8 and 50 mV on a 14 us train, where the leak
       sets each interval (the model's description, "Agreement with the transistors")
   * - :doc:`clocked_run_timeout`
     - benches
     - holds
   * - :doc:`code8_interval_membrane`
     - membrane, leak array
     - open: the code-8 law error stays on signoff/pending at 6.23 %
   * - :doc:`make_without_pdk_root`
     - build
     - holds

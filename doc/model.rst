Behavioural model
=================

The behavioural model (lewleak/model.py) describes the neuron by its membrane equation and its
control sequence. Between clock edges the membrane follows

.. math::

   C \frac{dv}{dt} = -G(v)\,(v - v_{rest}) + I_{offset} + q \sum_k \delta(t - t_k)

where G(v) is the large-signal leak conductance over 0 to 100 mV above rest, I_offset the current
into the membrane at rest with the input off, and t_k the middle of each 20 ns input pulse. The
latch decides on every falling clock edge whether v - v_rest has reached the threshold plus the
comparator's trip offset, and the control logic registers that decision on the next rising edge.
The model leaves out the preamp's settling, which delays the transistors' decision on a small
overdrive by a few cycles.
A spike lasts one cycle, the membrane is held at rest for the dead time, and decisions are
ignored until the hold-off count of the RTL has run out, so the shortest interval is ten cycles.
While rst_n is low, and up to the third rising edge after its release (the first two pass in the
logic's reset synchroniser), the membrane is held at rest, and input pulses that arrive while it
is held are lost.

Between events the leak is solved exactly over pieces of at most 2 ns with G held at its value at
the start of each piece. Halving the piece leaves the spike count of the model_agreement train
unchanged (tests/test_model.py).

Parameters
----------

Every parameter comes from block simulations at the corner of the bench that uses it, made by
lewleak/characterise.py through the neuron, so the extracted core is used where signoff has it.
model_params runs at code 3 with the threshold 23 mV above rest, between the levels that two and
three pulses reach at every corner (design note "Model agreement near the trip point").
model_agreement characterises at its own code and threshold, code 8 and 50 mV.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Figure
     - Simulation
   * - C
     - cmem_pf
     - admittance at vmem at 10 kHz, idle neuron
   * - G(v)
     - g_ns (at 50 mV)
     - DC sweep of vmem from rest to rest + 100 mV in 2.5 mV steps
   * - I_offset
     - offset_na
     - current into vmem at rest in the same sweep
   * - q
     - charge_fc
     - four 20 ns pulses at 10 MHz into vmem held at half the threshold by a bench source
   * - trip offset
     - threshold_offset_mv
     - first spike of the clocked neuron with vmem pulled through 20 kohm by a ramp of 20 mV/us
       from 5 mV below the threshold to 5 mV above, read at the falling edge before the spike
   * - dead time
     - dead_ns
     - width of the mem_rst pulse that follows that spike

The idle neuron has its clock at rest and rst_n low, and the control logic holds mem_rst high
in reset, so the DC, AC and charge runs hold the reset switch open by its own gate from the
bench (design note "Idle membrane held by the reset switch"). The trip offset is
that of a rising membrane, the only direction in which the neuron fires, and it is taken at the
bench's threshold.

model_params prints the figures and writes them to model_params.json in its run folder. Its own
rows hold the figures that the specification fixes:

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Bounds
   * - model_charge
     - charge_fc
     - 18 to 22 fC
   * - model_capacitance
     - cmem_pf
     - 1.8 to 2.2 pF, at tt
   * - model_conductance
     - g_ns
     - 637.5 to 862.5 nS
   * - model_dead_time
     - dead_ns
     - 150 to 170 ns
   * - model_threshold_offset
     - threshold_offset_mv
     - -5 to 5 mV

The offset current has no row because the specification sets no bound on it.

Agreement with the transistors
------------------------------

model_agreement characterises the blocks at code 8 with the threshold 50 mV above rest, then runs
the clocked transistor neuron and the model on the same input: a seeded train of 20 ns pulses
whose rate steps every microsecond to a value drawn between 6 and 10 MHz
(stimulus.stepped_rate_starts, seed 1), 14 us long. V∞ then lies 1.2 to 2 times above the
threshold, so the leak sets each interval (about 1.3 us). In the model with the typical
parameters, G scaled by 0.8 or 1.25 moves the count from 11 to 13 or 9, and by 0.95 or 1.05 leaves
it at 11 (tests/test_model_agreement.py). The bench prints the same two counts at its own corner.
Spikes within 100 ns of the end are left out of both counts. The locked row model_agreement holds
the count error to 10 % at every corner, and the aim is 3 %. Each transistor spike is also
compared with the model's nearest spike: the median offset must stay within one input pulse at
the train's lowest rate (8 cycles) and the worst within two (17 cycles). stray_events counts rises
of spike or mem_rst off a rising clock edge (design note "Logic state jumps in clocked runs"), and
accepted_points bounds the transistor run.

Leak-limited intervals are longer than about 1.3 τ, so a train that holds ten or more of them at
code 8 must be about 14 us long. The first release ran at code 3 and 23 mV on a 7 us train, where
each spike followed the third pulse after the dead time and the count did not depend on G.

The table gives the model_agreement runs on the extracted core, with the model as committed:
fast_hot from the make check of 26c261f, tt and slow_cold from ``signoff sim signoff/lewleak.toml
model_agreement --corner tt,slow_cold`` on 6c048fe, which has the same circuits and benches. The
parameters are those of the same runs.

.. list-table::
   :header-rows: 1

   * - Corner
     - Spikes
     - Model spikes
     - count_error_pct
     - Median offset (cycles)
     - Worst offset (cycles)
     - Count change, G × 0.8 or 1.25 (%)
     - Accepted points
     - C (pF)
     - G at 50 mV (nS)
     - q (fC)
     - I_offset (nA)
     - Trip offset (mV)
     - Dead time (ns)
   * - tt
     - 12
     - 12
     - 0.00
     - 1.0
     - 9.0
     - 8.3
     - 70711
     - 1.927
     - 2005.7
     - 19.88
     - 0.709
     - 0.77
     - 160.0
   * - slow_cold
     - 11
     - 11
     - 0.00
     - 5.0
     - 7.0
     - 9.1
     - 66840
     - 2.050
     - 1838.0
     - 19.82
     - 0.125
     - 0.56
     - 160.0
   * - fast_hot
     - 12
     - 13
     - 8.33
     - 7.0
     - 18.0
     - 7.7
     - 72004
     - 1.803
     - 2215.3
     - 19.97
     - 7.900
     - 1.05
     - 160.0

No run had a stray event or a repeated attempt. At fast_hot the model gave one spike more than
the transistors, 8.3 % against the 10 % of the locked row and the 3 % aim, and its worst spike
lay 18 cycles from the transistors' nearest, over the 17 of the own row, which is listed as unmet.
With its own corner's parameters the model's count moved by 7.7 to 9.1 % with G scaled by 0.8 or 1.25
at every corner, less than the 18 % of the typical parameters in the unit test, because each
corner's q/C and trip offset shift where V∞ lies against the threshold.

At a default trim code of 30 (2.07 pF, two steps over the first release's membrane) the model and
the transistors agreed at every corner: 11, 11 and 12 spikes on either side at tt, slow_cold and
fast_hot, with median offsets of 2.0, 1.0 and 7.0 cycles and worst offsets of 6.0, 2.0 and 9.0
(``signoff sim`` on 10fb473). That code was not kept, because it made the code-2 pulse train's
first attempt stop at tt and slow_cold (doc/open_rows.rst).

Records from the model
----------------------

``make curves`` runs model_params at tt and draws the firing rate against the input rate at codes
1, 2, 4 and 8 (doc/plots/model_rate.png) and the interval against the threshold at code 2 and
10 MHz (doc/plots/model_threshold.png) from its parameter file. Both are generated files, and
each plot's title names the run. Other codes scale the code-3 conductance by n / 3, and the trip
offset measured at 23 mV is applied at every threshold. Input trains are regular, so intervals
move in whole pulses.

Lewleak datasheet
=================

Lewleak is a leaky integrate-and-fire neuron for IHP SG13G2, built from sg13_lv devices and run
from 1.08 to 1.32 V. Its membrane is a 2 pF capacitance held at a 0.2 V rest voltage and drained
by one to eight triode NMOS leak units of 250 nS each, so the time constant is 8 us divided by the
number of connected units. A replica servo sets the shared gate of the units so that a scaled
replica carries exactly the current of an rppd resistor at 50 mV. The time constant then follows
the resistor's 170 ppm/K instead of a subthreshold current, and holds within a few percent from
−40 to 125 °C. Input pulses add about 20 fC each, a clocked comparator detects the threshold, and
the control logic raises spike and resets the membrane to rest.

Block diagram
-------------

::

            iref ──► MIRROR BANK ──┬── 1 uA ─────────────────────► INPUT STAGE ◄── in (20 ns pulse)
                                   ├── servo bias ──┐                   │ 20 fC per pulse
                                   └── preamp tail ─┼──────┐            ▼
  vtop ─┬─ R_ref ─ M ─ REPLICA (8 units) ─ vrest    │      │   ┌──── vmem ── C_mem (2 pF total) ── vss
        └─ R_div ─ R_div ─ vrest                    │      │   │      │
              mid ──► SERVO AMP ◄── M               │      │   │   LEAK ARRAY (8 units, gate-switched) ── vrest
                        └───────── vg ──────────────┼──────┼───┘      ▲ code[2:0]
                                                    │      ▼
  vth ─────────────────────────────────────────────►  PREAMP + LATCH ◄── clk 50 MHz
                                                           │ cmp
                                          rst_n ──► CONTROL LOGIC ──► spike
                                                           │ mem_rst
                                                     RESET SWITCH (vmem to vrest)

.. list-table::
   :header-rows: 1
   :widths: 22 48 30

   * - Block
     - Topology
     - View in the figures below
   * - Mirror bank (lewleak_mirror)
     - NMOS diode on iref, wide-swing cascoded NMOS and PMOS outputs
     - schematic
   * - Input stage (lewleak_input)
     - cascoded PMOS 1 uA source steered between vmem and vrest by the in pulse
     - schematic
   * - Leak array (in lewleak_core)
     - eight triode NMOS units on a shared gate, seven switched by the code, with a cap_cmim
       dummy for each switched unit
     - extracted
   * - Replica and servo (in lewleak_core)
     - eight units against R_ref (rppd) at 50 mV, two-stage Miller OTA driving vg
     - extracted
   * - Comparator (in lewleak_core)
     - PMOS preamp with a gain above 8, StrongARM latch with PMOS inputs, SR latch
     - extracted
   * - Membrane (in lewleak_core)
     - cap_cmim, sized so that the total on vmem is 2.03 pF at the default trim
     - extracted
   * - Membrane trim (lewleak_trim, in lewleak_core)
     - six binary-weighted cap_cmim segments on vmem, each plate switched to vrest by an NMOS
       when its bit is set and held on vmem by a second NMOS when it is clear
     - extracted
   * - Reset switch (lewleak_reset)
     - NMOS from vmem to vrest, driven by a kit buffer
     - schematic
   * - Control logic (lewleak_ctrl)
     - kit standard cells from the synthesised RTL
     - schematic (transistors)

The core (lewleak_core) is drawn, and every figure of a bench that uses it comes from its
extracted netlist with wiring capacitance. The other blocks are simulated from their schematics.
The View column of each table below names the view that sets the figure.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.2 V nominal
   * - iref
     - input
     - reference current into the pin, 1 uA
   * - vrest
     - input
     - rest voltage of the membrane, 0.2 V
   * - vtop
     - input
     - replica reference, vrest + 100 mV
   * - vth
     - input
     - firing threshold
   * - clk
     - input
     - comparator and logic clock, 50 MHz
   * - in
     - input
     - input pulses, each adds one charge packet to the membrane while high
   * - code[2:0]
     - input
     - static, the word n − 1 connects n leak units, τ = 8 us / n. The tables name the code by n,
       so code 2 is the word 1.
   * - trim[5:0]
     - input
     - static membrane trim, chosen once per die (see Trim); code 28 is the default
   * - rst_n
     - input
     - active low, holds the membrane at rest and spike low. It is asserted asynchronously and
       released through two flip-flops on clk, so it can rise at any phase of the clock. It must be
       pulsed low after power-up, because a power-up state of the flip-flops with mem_rst or spike
       set and the count at zero keeps the clock gate shut while cmp is low.
   * - spike
     - output
     - high for one clock cycle per spike

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 16 16 16 22

   * - Condition
     - Min
     - Typ
     - Max
     - Unit or note
   * - Supply vdd
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Temperature
     - −40
     - 27
     - 125
     - °C
   * - Reference current iref
     -
     - 1
     -
     - uA
   * - Rest voltage vrest
     -
     - 0.2
     -
     - V, characterised through 100 Ω
   * - vtop − vrest
     -
     - 100
     -
     - mV, characterised through 100 Ω
   * - Threshold vth − vrest
     - 10
     - 100
     - 100
     - mV, characterised at 100 mV through 1 kΩ
   * - Clock frequency
     -
     - 50
     -
     - MHz
   * - Input pulse width
     -
     - 20
     -
     - ns
   * - Input pulse rate
     -
     -
     - 20
     - MHz, characterised at 10 MHz (code 2) and 20 MHz (code 8)

The corners of the figures are tt (1.2 V, 27 °C), slow_cold (ss, 1.08 V, −40 °C, high-resistance
and high-capacitance passives) and fast_hot (ff, 1.32 V, 125 °C, low-resistance and
low-capacitance passives). The crossings of these ranges that no corner holds are listed at the
end.

Operation
---------

The code selects the time constant. Each input pulse steers the 1 uA input current onto vmem for
its 20 ns, which adds about 20 fC (10 mV on 2 pF). Between pulses the membrane decays toward vrest
with τ = C_mem / (n G_u). The latch samples the preamp's output on every falling clock edge, and
the logic reads its decision on the next rising edge. The preamp settles with a time constant of
about one clock period, so a decision follows vmem over the last few cycles, and a small overdrive
that follows a larger one on the other side is decided a few cycles late. A decision above the
threshold raises spike for one cycle and mem_rst for eight cycles (160 ns), which closes the reset
switch and returns the membrane to rest. The comparator is ignored while mem_rst is high and for
one cycle after, so one threshold crossing gives exactly one spike.

Under a steady input rate r with charge Q per pulse, the interval between spikes follows the LIF
law, t = t_dead + τ ln(1 / (1 − θ / V∞)) with V∞ = Q r / (n G_u) and θ = vth − vrest. The neuron
fires only while V∞ exceeds θ. With the nominal 20 fC at 10 MHz, V∞ is 0.4 V at code 2 and 0.1 V
at code 8, so code 8 needs a faster input to reach a 100 mV threshold.

The time constant's absolute value follows the rppd sheet resistance and the cap_cmim
capacitance of the die, so it differs between process corners by about their spread, while at a
given corner it holds over temperature (time-constant drift in the table).

The time constants in the tables are fitted to a decay from rest + 100 mV with a free asymptote.
The triode leak's conductance changes over that span by up to the conductance spread, so the
fitted τ is an effective value over the decay, and the fit's asymptote is not the rest level. The
rest offset is therefore read at the DC operating point of the idle neuron, vmem against vrest.

While rst_n is low, mem_rst is held high and the membrane stays at rest whatever the input does.
After rst_n rises, mem_rst stays high until the release has passed the synchroniser's two rising
edges.
The servo locks within the servo start-up time of the table after the supply comes up, counted to
1 mV of lock error at M. G_u is then still a few percent from its final value, so a measurement
of τ, such as the trim, starts some microseconds later. The threshold range starts at 10 mV above
rest to stay well clear of the comparator's offset (see Mismatch).

.. include:: characteristics.rst

Every clocked run of the tables holds its logic's state changes on rising clock edges
(stray_events 0).

Trim
----

The time constant is C_mem / (n G_u). The servo locks G_u to the rppd resistor, so τ follows the
die's rppd and cap_cmim and the servo's lock error, which move every code alike. Six
binary-weighted cap_cmim segments on vmem take that out. Each segment's plate is switched to vrest
by an NMOS when its bit is set and held on vmem by a second NMOS when it is clear, so a clear
segment carries no charge and no node of the trim floats. The trim is chosen once per die at
27 °C and held over temperature and supply. Code 28 is the default, at which every figure of the
tables above is taken unless its row names the trim.

.. list-table:: Membrane capacitance against the trim code at tt (from tau_trim's capacitance at codes 0 and 63 in the make check of 26c261f)
   :header-rows: 1

   * - Code
     - C_mem
     - Step per 19.9 fC pulse
   * - 0
     - 1.505 pF
     - 13.22 mV
   * - 8
     - 1.656 pF
     - 12.02 mV
   * - 16
     - 1.806 pF
     - 11.02 mV
   * - 24
     - 1.956 pF
     - 10.17 mV
   * - 28 (default)
     - 2.032 pF
     - 9.80 mV
   * - 32
     - 2.107 pF
     - 9.45 mV
   * - 40
     - 2.257 pF
     - 8.82 mV
   * - 48
     - 2.408 pF
     - 8.27 mV
   * - 56
     - 2.558 pF
     - 7.78 mV
   * - 63
     - 2.689 pF
     - 7.40 mV

Each step adds about 18.8 fF, at most 1.25 % of C_mem. The charge step per pulse, q / C_mem, varies
with the trimmed C, while V∞ = I / G does not depend on it.

The trim is found from τ(1) at the default code: the code that brings τ(1) halfway between 8.0 us
and the lower of 8.3 us and 1 us × τ(1)/τ(8) follows from C_mem in proportion to 80.9 + code,
and one step either way is taken if it lands nearer. tau_trim does this at each corner's process,
supply and passives but 27 °C, and then measures every code at the chosen trim at the corner's
own temperature.

.. list-table:: The trim at the corners (tau_trim in the make check of 26c261f)
   :header-rows: 1

   * - Corner
     - Code
     - τ(1) untrimmed
     - τ(8) untrimmed
     - τ(1) trimmed
     - τ(8) trimmed
     - Code error trimmed
   * - tt
     - 29
     - 8.056 us
     - 0.954 us
     - 8.131 us
     - 0.963 us
     - 5.21 %
   * - slow_cold
     - 11
     - 9.728 us
     - 1.124 us
     - 8.102 us
     - 0.918 us
     - 9.40 %
   * - fast_hot
     - 53
     - 6.551 us
     - 0.798 us
     - 8.101 us
     - 0.993 us
     - 1.96 %

Over the 30 mismatch samples at tt the untrimmed τ(1) varies by 3.01 % (σ/mean). After trim τ(1)
lies between 8.08 and 8.19 us, τ(8) between 0.946 and 0.983 us, and the worst code error is
7.46 % (the same run), with trim codes from 23 to 35.

A tester sees only the pins, and the trim can be found there at code 1 with the clock running:
ten input pulses at 20 MHz lift the membrane about 98 mV, and vth then falls in a linear ramp
until the neuron fires where vth meets the decay. Two ramps of different slope meet the decay at
two levels and times, and a third ramp without the burst gives the trip point at rest, from which
both are counted, so τ(1) follows from the two points. On the transistor neuron the pins read τ(1)
about 8 % below the decay benches' figure (1.088, 1.080 and 1.079 on three mismatch samples at
tt, 1.084 on the nominal die), so the pins' τ must be scaled by the nominal die's ratio before
the code is picked. Scaled so, the pins picked the same code as tau_trim on two of three samples
and one step lower on the third (doc/one_off_runs.rst, "Trim on the pins"). The cause of the 8 %
is not settled: the decay's curvature explains 1.6 % of it.

Noise
-----

The noise figures are estimates. ngspice has no periodic noise analysis and its devices make no
noise in a transient, so the clocked comparator's noise is taken from a .noise analysis at a fixed
operating point. noise_comparator holds both inputs at rest + 100 mV with the clock high, so that
the latch is in reset and loads the preamp as it does before it samples. The preamp's
differential output noise is integrated from 1 kHz to 1 GHz, which covers its whole bandwidth,
and divided by its low-frequency gain. The latch's own noise during its decision is not included.
noise_membrane holds the leak, the input stage and the open reset switch at rest and integrates
the noise on vmem from 100 Hz to 1 GHz, at codes 1 and 8. kT/C is taken with the membrane
capacitance that the same bench measures. In both benches the bench's source resistors are
noiseless (noisy=0), so the figures are the IP's own. The membrane noise lies above kT/C, more at
code 8 than at code 1. In a one-off run at tt with ngspice's per-device noise summary, about half
of the code-8 noise power came from the servo loop (R_ref and the divider, the servo amplifier's
input pair and the replica units), which reaches vmem through the gate line and the channels of
the connected units, so the excess grows with the code.

Plots
-----

Each plot's title names its bench, its view and the run that made it. The plots are written by
``make datasheet`` from the run folder of a ``make check`` run, together with the tables above.

.. figure:: plots/tau_codes.png

   Time constant against the number of connected units at each corner (tau_codes), with 8 us / n.

.. figure:: plots/tau_drift.png

   Time constant against temperature, relative to 27 °C, at each corner's process and supply, codes
   1 and 8 (tau_drift).

.. figure:: plots/leak_conductance.png

   Large-signal leak conductance (I(V) − I(vrest)) / (V − vrest) over the 100 mV span above rest,
   relative to its value at 50 mV, codes 1 and 8 (leak_dc).

.. figure:: plots/pulse_train.png

   Membrane, spike and mem_rst at tt under the standard pulse train, code 2, 10 MHz input,
   threshold rest + 100 mV (pulse_train). The input starts during reset, and rst_n is released at
   0.5 us.

.. figure:: plots/model_rate.png

   Firing rate against input rate at codes 1, 2, 4 and 8, from the behavioural model with the
   parameters of the model_params run at tt of the make check of ab94376 in a clean clone
   (``python3 -m lewleak.curves`` on that run's model_params.json, as ``make curves`` does).

Crossings
---------

Each block's shortest bench was run once outside CI at all 32 crossings of process, supply,
temperature and passive corner (``make crossings``). A crossing is named after its process (NMOS
first), supply, temperature and passive corner, for example ff_1v32_m40_wcs.

.. include:: one_off_runs.rst
   :start-after: and the range of the 32 values.
   :end-before: comparator_decide was run on the core with the redrawn latch

The servo crossover row is held at fast_hot only, and its lowest value over the crossings is in
the table above. The failures met at the crossings, each mended and kept as a row, and the revision
of the core that each bench ran on are given in doc/one_off_runs.rst.

Layout
------

The core measures 118.1 × 339.9 um, with the trim in three rows at its top. It passes the kit's
DRC and LVS, and the project's own measurement of the latch-up tie distance (LU.b) and the
wide-line spacing rules (``make rules``).
The array and replica units are interleaved with dummy units at the row ends, and the servo,
preamp and latch input pairs are common-centroid.

.. figure:: plots/lewleak_core_layout.png

   The drawn core, from build/layout/lewleak_core.gds (``make layout-plot``).

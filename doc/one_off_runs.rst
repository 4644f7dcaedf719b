One-off runs
============

These runs cover crossings of the specification's ranges that no sign-off corner holds, and
statistics too long for CI. They are made by ``make crossings`` with the configuration
benches/crossings.toml and the same cells as the sign-off, on the schematic view.

Gate headroom against temperature
---------------------------------

The servo gate vg was read from the operating point of the idle neuron at code 1 from −40 to
125 °C in 15 °C steps, at ss and 1.08 V (bench vg_sweep). The servo's output can reach
vdd − 0.1 V = 0.98 V.

.. list-table::
   :header-rows: 1

   * - Passives
     - vg at −40 °C
     - vg at 27 °C (nearest step, 20 °C)
     - vg at 125 °C
     - Headroom at 125 °C
   * - rppd bcs (corner ss_hot_low_bcs)
     - 0.777 V
     - 0.813 V
     - 0.929 V
     - 51 mV
   * - rppd wcs (corner ss_hot_low_wcs)
     - 0.740 V
     - 0.761 V
     - 0.843 V
     - 137 mV

The gate stays inside the output range at the worst crossing, so the range bit of the plan is not
needed and is not built.

Conductance spread at the cold corners
--------------------------------------

leak_dc gives 30.4 % at slow_cold (ss, 1.08 V, −40 °C, rppd wcs) in the sign-off, and 32.9 % at
the crossing ff, 1.32 V, −40 °C with rppd wcs (corner ff_cold_wcs), against 35 %. The overdrive is
lowest where β is highest and R_ref largest, so the cold, fast, high-resistance crossing is the
worst.

Code error over mismatch
------------------------

tau_codes was run at tt with 10 mismatch samples (``signoff sim benches/crossings.toml tau_codes
--corner tt --samples 10``). The code error ranged from 1.13 to 3.90 % (σ 0.93 %) against 10 %,
so unit matching at 0.15 um x 60 um is no threat to the code rows.
The absolute time constant moved more, τ(1) from 7.30 to 8.84 us (σ 0.45 us, 5.5 %) and τ(8) from
0.891 to 1.074 us. All units share the servo's gate, so this is the servo's input offset and the
replica's own mismatch, at about 4 % of G per mV, and it moves every code alike. The τ(1) ≥ 8 us
and τ(8) ≤ 1 us rows are held at the nominal typical run, which the specification asks for, and a
trim of the servo offset is not part of this release. The spread is more than the servo
amplifier's budget of σ 0.5 mV (2 % of G) would give; the amplifier's offset alone has not been
measured, so the shares of amplifier, R_ref and replica are not known yet.
The membrane capacitance moved by 0.06 % (σ 1.2 fF) and the rest offset by σ 0.13 mV.

CI wall time
------------

.ci/run on a clean clone with an empty HOME, on a machine of 8 cores, took about 36 minutes in
all: the virtual environment and its packages, then ``make check``, which took 2075 s and ended in
SIGNOFF OPEN with every row that is built met and no retried run. The 20 us pulse_train runs at the three corners
set the time (slow_cold is the longest, about 30 minutes at the 0.5 ns step limit), and the
other benches, the 30 offset samples and the planted fault run beside them. This is above the
30 minutes aimed at; the whole-neuron runs would need a shorter window or a faster logic netlist
to come under it.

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

TAU_MISMATCH

CI wall time
------------

CI_TIME

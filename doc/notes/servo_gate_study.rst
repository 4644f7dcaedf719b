Lowering the servo gate
=======================

At ss, 1.08 V, 125 °C with rppd bcs the first release's units need a gate of 0.936 V, which leaves
the servo's PMOS output source 0.14 V, so the loop gain falls to 21.7 dB and the crossover to
37.7 kHz on the schematic. The aim is vg ≤ vdd − 0.2 V (0.88 V) at that crossing, with at least
30 dB and 50 kHz, while the spread from rest stays at or under 32 % at every crossing. The widest
spread is at ff, 1.32 V, −40 °C with rppd wcs, 34.6 % on the schematic.

Each candidate was simulated on the schematic with the units of the array, the replica and the
mid-side gate dummies changed alike, at those two crossings (leak_dc, which prints vg at code 1,
and servo_loop at the hot one).

.. list-table::
   :header-rows: 1

   * - Units
     - vg, hot
     - Loop gain, hot
     - Crossover, hot
     - Spread, hot
     - Spread, cold
   * - 6 × 10 um, bulk on vss (first release)
     - 0.936 V
     - 21.7 dB
     - 37.7 kHz
     - 11.2 %
     - 34.6 %
   * - isolated p-well on vrest
     - 0.903 V
     - 26.3 dB
     - 45.1 kHz
     - 11.6 %
     - 35.9 %
   * - isolated p-well at 0.1 V
     - 0.920 V
     -
     -
     - 11.4 %
     - 35.2 %
   * - isolated p-well at 0.3 V
     - 0.885 V
     -
     -
     - 11.8 %
     - 36.6 %
   * - isolated p-well at 0.4 V
     - 0.866 V
     - 32.3 dB
     - 52.8 kHz
     - 12.4 %
     - 37.5 %
   * - isolated p-well on each unit's drain
     - 0.894 V
     -
     -
     - 8.0 %
     - 26.8 %
   * - 6 × 10.8 um, bulk on vss
     - 0.973 V
     -
     -
     - 10.3 %
     - 32.6 %
   * - 6 × 8.3 um, bulk on vss
     - 0.856 V
     -
     -
     - 13.7 %
     - 39.7 %
   * - 6 × 6.7 um, bulk on vss
     - 0.780 V
     -
     -
     - 17.0 %
     - 45.5 %
   * - 6 × 10 um with an equal half in parallel
     - 0.685 V
     - 54.8 dB
     - 104 kHz
     - 22.2 %
     -
   * - 7 × 9.6 um (range bit clear)
     - 0.993 V
     -
     -
     - 9.9 %
     - 31.6 %
   * - 5 × 9.6 um (range bit set)
     - 0.837 V
     - 39.2 dB
     - 70.0 kHz
     - 14.2 %
     -

The well on vrest removes the units' 0.2 V of reverse body bias, but that lowers the threshold by
33 mV only, and it raises the body factor that sets the triode's curvature. The cold spread then
rises to 35.9 %, past the specification's 35 %. Raising the well further keeps the same trade:
about 18 mV of gate and 0.7 points of cold spread for each 100 mV. A well voltage that meets the
gate at the hot end breaks the spread at the cold end, so no fixed well bias serves.

A well on each unit's drain follows the channel's high end and flattens the curve (26.8 % cold),
but it lowers vg by 42 mV only, and its junction would load vmem and m. The kit's isolbox model
(0.97 fF/um² and 0.44 fF/um at zero bias) gives about 140 fF for a unit's well of 70 um × 4 um at
0.9 V of reverse bias. Eight of them would add about 1.1 pF to the 2 pF membrane and put a pole
near 0.6 MHz on m, against crossovers up to 296 kHz. Magic extracts the well as a node without its
diode, so none of this would appear in the signed-off netlist.

The gate at the hot end and the spread at the cold end both follow Veff = G / β, and β falls about
2.5 times from −40 to 125 °C. A fixed length meets 0.88 V below about 53 um and 32 % above about
66 um, so no single length meets both. The range bit is therefore chosen.

An equal half in parallel lowers the hot gate by 251 mV, so Veff there is about 0.5 V, and its
step (β × 2) is coarser than needed. With the bit set, Veff must stay above about 0.2 V to keep
32 %, and the sense must clear the bit at a Veff below its setting point divided by the step, or the
step itself would toggle the bit. For a step of 2 the sense then has about 20 mV at either end. The
chosen sizing has units of seven 9.6 um segments and a switch across two segments of every unit, a
step of 1.4. With the bit clear the cold spread is 31.6 %, and with the bit set the hot crossing
needs 0.837 V and keeps 39.2 dB and 70.0 kHz (the last two rows of the table). A 0.3 um / 0.13 um
NMOS across the two segments at the source end gives the same vg and spread in either state as the
units of five and seven segments.

The sense must trip at a fixed Veff, setting the bit near 0.40 V and clearing it near 0.25 V, which
leaves about 40 mV at each end. A comparison of vg with the gate-source voltage of a diode-connected
NMOS on vrest plus a step made by a current in rppd does that. A sense that compares a unit-like
device's saturation current with a fixed current would trip at a Veff that rises about 1.6 times
from −40 to 125 °C, and a bit set at the hot end would then clear only near 0.18 V on cooling, past
32 %. The bit needs no isolated well, and the units' bulk stays on vss, where the curvature is
lowest. The range bit and its sense are not built yet, so the core keeps the first release's units.

Runs: ``signoff sim benches/crossings.toml leak_dc --schematic --samples 0 --corner
ss_1v08_125_bcs,ff_1v32_m40_wcs`` and ``signoff sim benches/crossings.toml servo_loop --schematic
--samples 0 --corner ss_1v08_125_bcs``, each on a copy of the circuits with the change of its row.
The well voltages, and the switch's gate, were set by a source on a node of their own.

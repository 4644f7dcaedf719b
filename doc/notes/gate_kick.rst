Gate-line kick from the membrane reset
======================================

The connected units' channels couple vmem into the shared gate line vg. When the reset pulls vmem
100 mV down to rest in about 10 ns, vg dips until the servo restores it, and every connected unit
conducts less for that time. With a 20 um x 20 um decoupling capacitor the dip was 11.3 mV at code
8 and 3.6 mV at code 2, against 3 % of the vmem swing that the gate-line budget allows. The
capacitor xcd was enlarged to 40 um x 40 um (about 2.4 pF).

benches/gate_kick.py steps vmem from rest + 100 mV to rest in 10 ns through 1 kΩ at codes 2 and 8,
and prints the dip of vg, its area until 3 us after the step, and what is left of it then. It is run
outside CI by ``signoff sim benches/gate_kick.toml gate_kick --corner tt``.

.. list-table::
   :header-rows: 1

   * - Run at tt
     - Dip, code 2
     - Dip, code 8
     - Area, code 8
     - Left at 3 us, code 8
   * - xcd 20 um, schematic
     - 4.61 mV
     - 13.8 mV
     - 0.85 mV·us
     - 0.35 mV
   * - xcd 40 um, schematic
     - 2.39 mV
     - 8.16 mV
     - 0.75 mV·us
     - 0.47 mV
   * - xcd 40 um, extracted core
     - 2.32 mV
     - 7.85 mV
     - 0.61 mV·us
     - 0.63 mV

The 20 um row was made on a copy of the schematic netlist with only xcd changed, so it differs from
the earlier 11.3 mV and 3.6 mV, which came from the servo amplifier before its input pair and load
were resized. Four times the capacitor takes only about 40 % off the dip, because the units' own
gates (eight replica units, four mid dummies and the connected array units) carry most of the gate
line's 4.2 to 5.0 pF. The dip at code 8 is still 7.8 % of the swing, over the 3 % budget. It lasts
about 80 ns if taken at its full depth (area over dip), against τ = 1 us at code 8. Its effect on
the interval is judged by the pulse_train case at code 8.

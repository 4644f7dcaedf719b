Servo loop broken on the extracted core
=======================================

servo_loop breaks the replica servo at the amplifier's output and measures the loop gain there
with a voltage and a current injection. It did so by moving the output port of the servo's
instance from vg to a new node. The extracted core is flat, with no servo instance, so the bench
stopped on it. It now moves, in the extracted netlist, the devices of the amplifier that reach vg
(the two second-stage transistors, the PMOS current source and the first segment of the Miller
resistor) together with the wiring capacitance between vg and the amplifier's own nets.

Breaking the loop at the gates of the input pair on m instead would be simpler, but it gives a
different and wrong figure. vg also reaches mid, through the mid-side gate dummies, the zero
capacitor and, at DC, a gate current of about 3.6 nS, and mid is the amplifier's other input. That
second loop stays closed when the break is at m and lowers the apparent loop gain. At tt on the
schematic the break at m gave 40 dB and 58 ° at 75 kHz, while the break at the output gave 59 dB
and 72 ° at 144 kHz. Every path of the servo passes through its output, so the output is the
break point.

The bench also prints the DC loop gain (at 10 Hz) and the gm/Id of the input pair's side on m at
the locked operating point.

Runs: ``signoff sim signoff/lewleak.toml servo_loop --corner tt`` (with and without
``--schematic``) and ``--corner slow_cold,fast_hot`` on the extracted core. The lower of codes 1
and 8 is given.

.. list-table::
   :header-rows: 1

   * - Corner and view
     - Phase margin
     - Crossover
     - DC loop gain
     - Pair gm/Id
   * - tt, schematic
     - 71.7 °
     - 144 kHz
     - 58.9 dB
     - 26.1 /V
   * - tt, extracted
     - 66.0 °
     - 140 kHz
     - 58.9 dB
     - 26.1 /V
   * - slow_cold, extracted
     - 55.8 °
     - 266 kHz
     - 64.1 dB
     - 32.1 /V
   * - fast_hot, extracted
     - 74.8 °
     - 59.8 kHz
     - 39.9 dB
     - 20.5 /V

The extracted core loses about 6 ° at tt against the schematic. Its wiring adds 11.7 fF from vg
to m and only 3.9 fF from vg to mid, so part of the channel coupling that the mid-side dummies
balance is unbalanced again. At fast_hot the DC loop gain of 40 dB leaves a lock error of about
0.11 mV (servo_startup), under 0.5 % of G.

The operating point at tt on the schematic gives the figures that the amplifier's comments use.
The second stage's two series stacks have together about 10.6 uS, so 1/gm2 is about 94 kΩ, and
the seven rppd segments of the nulling resistor make about 360 kΩ. With the 1.36 pF Miller
capacitor the zero lies in the left half plane near 0.44 MHz. The gate line carries 4.2 pF at
code 1 and 5.0 pF at code 8 (40 um x 40 um decoupling capacitor and the units' gates).

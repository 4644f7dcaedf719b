Decision bench stopped at a fast-slow cold crossing
===================================================

The first crossing run of comparator_decide stopped with "timestep too small" at 1.86 us, at a
falling clock edge, with node ib named, at fs, 1.32 V, −40 °C and rppd wcs (corner
fs_1v32_m40_wcs). The bench then drove the comparator's tail from an ideal 4 uA source with
50 fF on ib standing in for the mirror's output node, the same stand-in that had cured the
rising-edge failure of the offset bench. An ideal current source into a node that only a few
femtofarads and a PMOS diode hold gives the integrator nothing to settle on when the latch's
tail switches.

The bench now biases the comparator as the neuron does, through lewleak_core from the mirror's
cascoded ib_pre output, and the stand-in capacitor is gone. The same crossing then runs through
with a decision of 1.6 ns and a preamp gain of 18 (``make crossings``), and on the core with the
redrawn latch in 1.32 ns with a gain of 18.4. The case is kept as the
own row comparator_decide_fast_slow_cold in benches/crossings.toml.

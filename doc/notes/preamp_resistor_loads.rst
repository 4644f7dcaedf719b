Preamp gain with plain resistor loads
=====================================

The first preamp had a 225 kohm rppd resistor from each output to vss. Its gain is tied to the output
level, because the level is the branch current times the same resistor, and the pair's gm/Id falls
with temperature. comparator_decide gave a gain of 9.9 at tt but 7.0 at fast_hot with the outputs at
0.37 V (build/signoff/helper_cmp.sim.comparator_decide/spec/comparator_decide/fast_hot). A larger
resistor would have pushed the level at slow_cold past 0.5 V. Long nmos sinks with their gates on the
midpoint of two 400 kohm resistors now set the level, and the gain became 14.5 at tt, 18.0 at
slow_cold and 10.9 at fast_hot.

Start-up run stopped during the supply ramp
===========================================

servo_startup at slow_cold stopped with "timestep too small" at 0.42 us, while the supply ramp
was at 0.45 V, with vrest named as the trouble node; tt and fast_hot ran through. The bench then
drove the full 1 uA into iref from the first instant, when the mirror's supply was still zero, so
the reference diode was forced far outside any state the mirror can reach.
The reference current now ramps with the supply (stimulus.supplies with a ramp), as a bandgap's
output would. The run then passes at all three corners with settling of 3.6 us at tt, 3.8 us at
slow_cold and 3.4 us at fast_hot. A 5 ns step limit, reltol 1e-3 or a 10 pS node shunt each let the
old bench through too, so the timestep failure alone does not prove that the ideal source was its
cause.

Cold decay stopped at the latch's snap
======================================

On the core with the redrawn latch, tau_codes at slow_cold stopped in its code-3 decay with
"timestep too small" at 2.01 us, ngspice naming node vth; tt and fast_hot ran through (signoff sim
of tau_codes at tt, slow_cold and fast_hot, extracted core).

The decay runs with the clock at rest, low, so the StrongARM evaluates throughout. vmem starts at
vth (both 0.3 V), so the operating point leaves the latch balanced with outa and outb at 0.54 V.
As vmem decays the balanced state drifts (outa down to 0.42 V) and then vanishes: at 2.02 us, with
vmem at 0.255 V, the latch snaps to a full decision in about 10 ns without any clock edge. At
−40 °C ngspice rejected every step at that snap.

The same deck ran through with any one of a 1 pS shunt on every node, a 5 ns step limit, gmin
1e-11 or the trapezoidal method, so the stop is numerical and the circuit's snap is real; a
stopped clock is not a state the neuron runs in. The decay now carries rshunt=1e12 (4 ppm of one
250 nS leak unit, 0.8 uV of rest offset), the same shunt as the clocked whole-neuron runs, which
ran decay3 through in 11 s where the stop came after 27 s. tau_codes and tau_drift both use it.

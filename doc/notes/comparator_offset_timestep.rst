Timestep failures at the rising clock edge
==========================================

The offset testbench stopped with "timestep too small" in one of 30 mismatch samples, at a rising
clk edge (1.71 us) with node ib named (build/signoff/helper_cmp.sim.comparator_offset, sample 4).
The same deck ran through with a 0.25 ns or 0.1 ns maximum step, or with 20 fF on ib, so the failure
is numerical and tied to the latch reset. A 50 fF capacitor now stands for the mirror's output node
on ib in both comparator testbenches, and all 30 samples then ran. A latch-only development bench
still failed 2 of 30 samples the same way at a rising edge, so the cause in the models is not
understood yet.

A later attempt to cut the bench's CPU time raised the step limit to 2 ns, which left the figures
of the nominal run and of three samples within 0.2 µV. Over all 30 samples, though, samples 13, 18
and 20 stopped with "timestep too small", twice at the reset's release near 100 ns (nodes iref
and xmirror.n1) and once at a clock edge at 662 ns (``signoff sim signoff/lewleak.toml
comparator_offset --corner tt --samples 30``). The limit is back at 0.5 ns, and the bench saves its
time only by stopping once q has fallen after the downward trip.

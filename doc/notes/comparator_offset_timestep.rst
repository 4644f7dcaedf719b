Timestep failures at the rising clock edge
==========================================

The offset testbench stopped with "timestep too small" in one of 30 mismatch samples, at a rising
clk edge (1.71 us) with node ib named (build/signoff/helper_cmp.sim.comparator_offset, sample 4).
The same deck ran through with a 0.25 ns or 0.1 ns maximum step, or with 20 fF on ib, so the failure
is numerical and tied to the latch reset. A 50 fF capacitor now stands for the mirror's output node
on ib in both comparator testbenches, and all 30 samples then ran. A latch-only development bench
still failed 2 of 30 samples the same way at a rising edge, so the cause in the models is not
understood yet.

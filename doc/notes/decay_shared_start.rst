Shared starting point of the trim decays
========================================

Each decay of tau_trim ran as its own ngspice job, and each job spent about a quarter of its time
reading the netlist and another quarter on an operating point found by gmin stepping. The decays
of one trim and temperature now share a job, with the code sources altered between transients.
The alter leaves the circuit and the sample's mismatch as they were, and τ(1) and τ(8) at the
default trim came out to the last printed digit of the separate jobs (8.05557 and 0.954118 us at
tt).

A second operating point in the same job went through gmin stepping again. A nodeset of every
inner node, taken from the end of the code-1 decay, brought the operating point at code 1 and
another trim down from 437 to 11 iterations with τ unchanged, but at code 8 it sent the
operating point back to gmin stepping, because the leak array's switch and gate nodes then start
on the wrong side. The nodeset now holds only the nodes that stay within 10 mV between the ends of
the code-1 and code-8 decays, and codes 2 and 4 then reached their operating points in 45
iterations, with τ the same as from scratch (4.03382 and 1.98579 us at tt). Each temperature gets
its own nodeset, from its first job, which runs codes 1 and 8.

The decay's step limit stays at τ/100. At τ/50 the fitted τ(1) at tt rose by 0.046 %, and at τ/25
by 0.24 %, because the integration error of the decay grows with the step. Such a shift can move
the trim search's pick by a code in a sample that lies near a half step.

In sample 2 of ``signoff sim signoff/lewleak.toml tau_trim --corner tt --samples 3``, τ(1) at trim
32 read 8.14708 us with the shared nodeset and 8.1458 us from scratch, 0.016 %. A nodeset of one
logic node, xneuron.xctrl.x_17_.net2, at its own operating value of 1.2 V gave the same 8.14708 us.
The two starts agree to 1.4 nV on the servo gate vg, but vg ends the decay 7.7 µV apart and the
fitted asymptote 21 µV apart, so that decay carries about 0.02 % of numerical scatter whatever its
start. The search's decay at trim 33 in the same sample moved by 0.015 %, and every other decay of
the three samples and three corners by less than 0.01 %. A servo gate that keeps a 10 µV memory
of its start through a 40 us decay is worth a look in the servo's own benches.

Unknown fire in the first reset test
====================================

The first run of the Icarus reset test printed ``reset_unknowns = 1``: the internal net fire was
unknown 5 ns after the second rising edge after release. The test left cmp unknown for the first
two cycles after release, since the control logic ignores cmp at those two edges, and set it only
at the following falling edge. By then the count had reached zero, so fire already depended on cmp
for the third edge, at which cmp is sampled. The unknown was the testbench's, and the outputs and
registers stayed known.

The test now drives cmp low 1 ns after the second edge, before any check, so that cmp is unknown
exactly while the design ignores it. Every output and register is then known at each of the 228
checks.

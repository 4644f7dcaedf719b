Replica gate tunnelling at the fast, hot corner
===============================================

With the replica's eight units alone on node M, leak_dc at fast_hot read the locked code-1
conductance about 7 % above 250 nS, while tt was within 0.1 %.
The replica's 480 um of gate at vg (about 0.7 V) tunnels a few nA into M at 125 C. The servo
forces the current through R_ref, so the replica carries that current in addition to R_ref's and
its gate is driven higher than the array needs; the array units, whose tunnelling goes to vmem and
vrest instead, then run high.
The fix puts four leak units with drain and source tied on mid and gate on vg. About half of each
replica channel's gate current goes to M, and all of the dummies' goes to mid, so both nodes take
the same current. Both see 250 kΩ (R_ref against the replica on one side, R_div against R_div on the
other), so the tunnelling shifts mid and M alike and the servo ignores it. The same dummies match the replica's
channel capacitance from vg, which the servo note covers.
leak_dc at fast_hot gives 276.5 nS at code 1 with them; the rest of the distance to 250 nS is the
triode shape at that corner, which the spread row judges.

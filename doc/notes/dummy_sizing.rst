Dummies sized from the plan's channel estimate
==============================================

The first leak array carried one cap_cmim dummy of about 75 fF per switched unit, the plan's
estimate of half a unit's channel capacitance. tau_codes at tt then gave a code error of 11.6 %
(limit 10 %): τ(n) n / τ(1) fell with n because connecting a unit adds less to vmem than its
dummy took away.
A small-signal measurement of vmem's capacitance with units on and off showed that a connected
60 um unit adds only about 31 fF: in triode with 50 mV across it, half its channel charge goes to
vrest, and the channel of a 0.15 um wide device is smaller than the plan's area estimate.
The first capacitance measurement used a 1 MHz probe, at which the leak conductance shunts the
capacitance and the figure read low; tau_codes now probes at 10 kHz.
The dummies are now 5.6 um x 5.6 um (about 48 fF), a little over the channel share, so that
τ(1) / τ(8) is slightly above 8 as the architecture's code-linearity paragraph asks, and the
membrane cap_cmim was resized to 30.7 um x 30.7 um to bring the total to 2.0 pF.
tau_codes at tt now gives a code error of 2.5 % and a total of 2.04 pF.

More excess for the trim
------------------------

With the trim a die's τ(1) must land between 8.0 us and τ(1)/τ(8) × 1 us, a window that has to
hold one trim step (about 1.25 % of C) and 1 % besides. A larger trimmed C dilutes the dummies'
excess, and at ff, 125 °C with cap bcs the units take more channel charge, so the ratio is lowest
there. With the 5.6 um dummies and the trim in place, tau_codes at the default trim gave
τ(1)/τ(8) = 8.15 at tt. Dummies of 5.92 um (about 40 fF more in all) raised it to 8.32 at tt but
only to 8.09 at fast_hot, where C(1) − C(8) at 10 kHz was 28 fF against 76 fF at tt.

The dummies are now 6.25 um square (about 59.5 fF each, 81 fF more than the first release in all).
tau_codes at the default trim gives τ(1)/τ(8) = 8.51 and a code error of 6.0 % at tt, and 8.27
at fast_hot. At trim 63 at fast_hot, C(1) − C(8) is 67.5 fF on 2.41 pF, a ratio of about 8.22
against the 8.14 that one step and 1 % need there. The membrane cap_cmim shrank with each change,
so that the default trim keeps 2.03 pF at tt.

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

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

Dummies of 6.25 um (about 59.5 fF each) gave 8.27 at fast_hot, but tau_trim then missed the code
error at slow_cold with 10.4 % (τ(1)/τ(8) = 8.93 at trim 10). The cold die is trimmed to a small C
(1.85 pF), and at −40 °C the units take less channel charge than at tt, so the same excess weighs
more there. From the three corners, the code error grows by about 1.5 % a unit at slow_cold,
0.86 % at tt and 0.36 % at fast_hot, which puts each unit's channel share near 32, 42 and 51 fF.
The cold code error then bounds each dummy at about 58.4 fF and the hot ratio at trim 63 needs
at least about 57 fF, so only a narrow band meets both.

The dummies are now 6.15 um square (about 57.7 fF each), and C_mem is 22.01 um square, which keeps
2.03 pF at the default trim at tt.

.. list-table:: tau_trim at the three corners, dummies 6.15 um (signoff sim, --samples 0)
   :header-rows: 1

   * - Corner
     - Trim
     - τ(1)/τ(8)
     - Code error
   * - tt
     - 27
     - 8.45
     - 5.3 %
   * - slow_cold
     - 10
     - 8.84
     - 9.5 %
   * - fast_hot
     - 50
     - 8.16
     - 1.9 %

Both ends hold with little to spare. A dummy whose charge follows the units' channel over
temperature would widen the band, but a mos dummy would tunnel nA into vmem.

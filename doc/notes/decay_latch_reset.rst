Drift bump from the latch on a stopped clock
============================================

tau_drift at slow_cold gave τ(1) = 9.846, 9.923, 9.768, 9.771 and 9.814 us at −40, 0, 27, 85 and
125 °C, so its worst drift (1.59 %) came from a bump at 0 °C. The decays ran with the clock held
low, in the latch's evaluating half, with vth at the decay's start. As vmem fell away from vth the
balanced latch snapped to a decision without a clock edge (design note "Cold decay stopped at the
latch's snap"), and at 0 °C the snap landed in the fitted part of the decay as a burst of short
steps.

A first fix raised vth to 150 mV above rest, over the decay's start, so that the latch decided at
once. The bump went away (0.70 % at slow_cold), but τ(1) at tt rose from 8.08 to 8.19 us and τ(8)
to 1.004 us, because the preamp's input pair then sat unbalanced over the whole decay and loaded
vmem with another capacitance than in the first release's decays (``signoff sim
signoff/lewleak.toml tau_codes --corner tt``).

The decays now hold clk high, which keeps the latch in its reset half, with vth back at the decay's
start. τ(1) at slow_cold then reads 9.847, 9.813, 9.788, 9.768, 9.762, 9.772, 9.787 and 9.814 us at
−40, −20, 0, 27, 50, 85, 105 and 125 °C, a smooth curve with 0.81 % of drift (``signoff sim
signoff/lewleak.toml tau_drift --corner slow_cold``), and τ(1) at 27 °C is the first release's
figure.

Extracted comparator stuck at hot, high-supply crossings
========================================================

The first crossing run of comparator_decide on the extracted core found no decision at 11 of the
32 crossings, among them ff, 1.32 V, 125 °C with low-resistance passives, which is the fast_hot
corner of the sign-off. The preamp still gave a gain of 11 to 13, but the latch returned the same
answer for both signs of the 1 mV step. The schematic decided at every one of those crossings, in
0.6 to 0.9 ns.

Waveforms of the extracted netlist at ss, 1.32 V, 125 °C showed two causes. When the clock phase
fell, the latch's tail pushed both preamp outputs up by about 100 mV, and a 13 mV difference before
the edge became −1 mV after it. The preamp outputs shared routing channels with the latch's
switching nets, with 1.4 fF from outb to one output and 0.6 fF from outa to the other, against
about 14 fF in all. Once the outputs were kept apart, the kick was even, but the latch alone still
decided one way. Its two halves were unequal: outa 14.3 fF against outb 13.5 fF, p 8.0 fF against
q 7.1 fF, and 2.3 fF from outa to p against 1.1 fF from outb to q. In one intermediate drawing the
phase trunk ran 0.6 um from the outa trunk and coupled 2.3 fF into outa against 1.2 fF into outb.
At 1.32 V the latch pair's overdrive is near 0.5 V, so a few percent of capacitance mismatch on
its nodes is worth more than the 11 to 13 mV that 1 mV gives after the preamp.

The layout was changed in three places. The latch's input pair sits in a row of its own above a
row of substrate taps, so the preamp outputs share their channel only with vss. The latch rows are
mirror-symmetric, and in every channel the two halves (outa, p, q, outb) take their own tracks in
that order above a supply track. The phase trunk keeps 2.5 um from the trunks of both halves. The
extracted halves are then outa 11.3 fF against outb 10.3 fF and p 7.7 fF against q 8.2 fF, with
0.8 fF and 1.0 fF from phase. The residual mismatch still shows in the decision at 1 mV, 4.2 ns at
slow_cold against 1.9 ns on the schematic, inside the 5 ns row.

Two ways of lowering the latch pair's overdrive were tried first and not kept. A weaker tail
switch (0.5 um x 1 um) decided at ff, 1.32 V, 125 °C but took 8.4 ns at slow_cold. A tail source
mirrored from the preamp's bias, in series with the clock switch, took 7.0 ns at slow_cold, and
with the added device drawn, the hot crossings failed again. Both are over the 5 ns row.

Runs: ``signoff sim benches/crossings.toml comparator_decide --corner CROSSINGS`` on the extracted
core, before and after the change (``make crossings``).

Trim plates left floating
=========================

The first trim schematic switched each segment's bottom plate to vrest and left it floating when
its bit was clear, with no dc path into vmem. A floating plate settles near vrest on the leakage
of its off switch and then follows vmem through its segment. At ff, 125 °C an off 0.3/0.13 um
switch leaks about 5 pA with the plate 100 mV above vrest, but about 59 pA with the plate 100 mV
below it (its gate is then only 100 mV below its source). A plate that settled while vmem sat
high, and then sees vmem reset to rest, returns that leakage into vmem as displacement current, up
to about 350 pA with six segments clear, against the 50 pA budget. Two switches in series halved it.

A clear segment's plate is now held on vmem by a second NMOS, driven from the bit through a kit
inverter. Both plates of a clear segment then sit on vmem, so it carries no charge, and each off
device has only vmem − vrest across it. Its leakage is a conductance of under 0.1 nS beside the
250 nS of one leak unit, and no node of the trim floats. tau_trim prints the current that the trim
draws from vmem held 100 mV above rest: 34.8 pA at fast_hot, 4.4 pA at tt and 0.27 pA at
slow_cold (signoff sim of tau_trim at the three corners).

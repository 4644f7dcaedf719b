Code-8 interval one input period short
======================================

pulse_train_code8 at tt gave 0.800 us, 16 periods of the 20 MHz input, against the law's 0.853 us
(6.23 % against 3 %). The neuron fires on the input pulse that takes vmem over the threshold, so
the interval moves in whole 50 ns periods, and the law lies just above 17 of them.

The model with the neuron's own parameters (benches/model_variants.toml, model_variants_code8)
gave the same 0.800 us. Only the membrane and the conductance's curvature moved it: at code 8 the
membrane is 1.93 pF, 5 % under its value at code 1, because the dummies stand in for more than the
units' channel charge. 1 % more capacitance makes a 17th pulse necessary.

Trim code 29 gave 2.42 % and code 30 gave 1.54 % on the transistor neuron. A default code of 30
was tried and taken back, because it stopped the code-2 pulse train's first attempt at tt and
slow_cold. The row stays open. The attempts and their runs are in doc/open_rows.rst.

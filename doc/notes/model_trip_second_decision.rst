Comparator trip run stopped at its second decision
==================================================

The model's comparator trip point is read from a clocked neuron whose membrane is pulled up
through 20 kohm by a ramp through the threshold. The first spike marks the trip, and the mem_rst
pulse after it gives the dead time. In the first version the ramp held its top level after the
spike, so vmem came back above the threshold once the reset ended and the neuron fired again. At
tt the trapezoidal first attempt of spice.run_clocked stopped with a timestep failure at
856 ns, in that second decision, and the gear repeat carried the run through, which doubled the
bench's time (104 s for the trip run alone).

The ramp source now falls 10 mV below the threshold 10 ns after its top, so no second decision
fires within the run. The trapezoidal attempt then went through at tt with 2251 accepted points,
and model_params at tt took 58 s in all.

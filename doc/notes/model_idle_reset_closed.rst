Idle membrane held by the reset switch
======================================

The first leak sweep of the model's characterisation used the idle neuron of the other block
benches (rst_n low, clock at rest). The control logic now holds mem_rst high while rst_n is low,
so the reset switch was closed and the sweep read the switch. leak_dc at tt, run on the same
netlist, printed a code-1 conductance of 214.8 uS in place of about 250 nS, and its spread row
still passed because the spread is taken against the conductance that it measures.

The model's characterisation first pulled mem_rst to ground through 1 ohm, over the logic's
output inverter. It now uses the idle neuron of stimulus.idle_neuron, whose reset switch gate is
taken off mem_rst and held low from the bench, and the charge run adds the same hold
(stimulus.reset_switch_open). The clocked runs need no hold, because their first rising edge
after release lowers mem_rst.

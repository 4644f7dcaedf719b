Idle membrane held by the reset switch
======================================

The first leak sweep of the model's characterisation used the idle neuron of the other block
benches (rst_n low, clock at rest). The control logic now holds mem_rst high while rst_n is low,
so the reset switch was closed and the sweep read the switch. leak_dc at tt, run on the same
netlist, printed a code-1 conductance of 214.8 uS in place of about 250 nS, and its spread row
still passed because the spread is taken against the conductance that it measures.

A stopped clock never releases the logic, so every DC and AC bench of the idle membrane in the
model's characterisation drives mem_rst to ground through 1 ohm (stimulus.hold_released). This
overdrives the logic's output inverter, as the control logic leaves mem_rst after release. The
clocked runs need no hold, because their first rising edge after release lowers mem_rst.

Note that tau_codes and tau_drift (through lewleak.membrane), leak_dc, servo_loop,
servo_startup, gate_kick and vg_sweep build their idle neuron with rst_n low as well. They were
not changed here, and of them only leak_dc was run on this netlist.

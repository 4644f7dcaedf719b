"""gate_kick: dip of the gate line vg when vmem steps 100 mV down to rest in 10 ns, codes 2 and 8.

A one-off bench, run outside CI by benches/gate_kick.toml. It prints
the dip, its area until 3 us after the step, and what is left of it then.
"""

import numpy as np

from lewleak import spice, stimulus

STEP = 0.1
START = 1e-6
EDGE = 10e-9
STOP = 4e-6


def kick(units):
    name = "kick%d" % units
    high, low = stimulus.V_REST + STEP, stimulus.V_REST
    # the step is driven through 1 kohm, a little below the reset switch's resistance
    body = stimulus.idle_neuron(units) + """
vstep step_s 0 pwl(0 %g %g %g %g %g)
rstep step_s xneuron.vmem 1k
.control
set wr_singlescale
set wr_vecnames
save xneuron.vmem xneuron.xcore.vg
tran 1n %g 0 2n
wrdata %s.dat v(xneuron.vmem) v(xneuron.xcore.vg)
.endc
""" % (high, START, high, START + EDGE, low, STOP, name)
    spice.run(name, body, reset_open=True)
    table = spice.read_table(spice.corner()["dir"] / (name + ".dat"))
    time, vmem, gate = table["time"], table["v(xneuron.vmem)"], table["v(xneuron.xcore.vg)"]
    before = gate[time <= START]
    after = gate[time >= START]
    if before.size < 10 or after.size < 10:
        raise ValueError("%s: too few points either side of the step" % name)
    if abs(vmem[time <= START][-1] - high) > 1e-3 or abs(vmem[-1] - low) > 1e-3:
        raise ValueError("%s: vmem did not follow the step" % name)
    settled = before[-1]
    if abs(before[-10:] - settled).max() > 1e-5:
        raise ValueError("%s: vg was still moving before the step" % name)
    late = time >= START
    area = np.trapezoid(settled - gate[late], time[late])
    return 1e3 * float(settled - after.min()), 1e6 * 1e3 * float(area), 1e3 * float(abs(gate[-1] - settled))


def main():
    figures = {}
    for units in (2, 8):
        dip, area, residue = kick(units)
        figures["kick_code%d_mv" % units] = dip
        figures["kick_code%d_pct" % units] = 100 * dip / (1e3 * STEP)
        figures["kick_area_code%d_mv_us" % units] = area
        figures["residue_code%d_mv" % units] = residue
    spice.report(**figures)


if __name__ == "__main__":
    spice.bench("gate_kick", main)

"""tau_codes: membrane decay from rest + 100 mV at each code, and the membrane capacitance."""

import numpy as np

from lewleak import measure, membrane, spice, stimulus


def capacitance(units, frequency=1e4):
    body = stimulus.idle_neuron(units) + """
iprobe 0 xneuron.vmem dc 0 ac 1
.control
set wr_singlescale
set wr_vecnames
save xneuron.vmem
ac lin 1 %g %g
let y = 1 / v(xneuron.vmem)
let yi = imag(y)
wrdata cmem%d.dat yi
.endc
""" % (frequency, frequency, units)
    spice.run("cmem%d" % units, body)
    table = spice.read_table(spice.corner()["dir"] / ("cmem%d.dat" % units))
    return float(table["yi"][0]) / (2 * np.pi * frequency)


def main():
    taus = {}
    rest = {}
    for units in range(1, 9):
        taus[units], v_inf = membrane.decay(units)
        rest[units] = v_inf - stimulus.V_REST
    spice.report(
        tau_code1_us=taus[1] * 1e6,
        tau_code8_us=taus[8] * 1e6,
        code_error_pct=100 * measure.code_error(taus),
        cmem_pf=capacitance(1) * 1e12,
        cmem_code8_pf=capacitance(8) * 1e12,
        rest_offset_mv=1e3 * max(rest.values(), key=abs),
    )
    for n in range(2, 8):
        print("tau_code%d_us = %.6g" % (n, taus[n] * 1e6))


if __name__ == "__main__":
    spice.bench("tau_codes", main)

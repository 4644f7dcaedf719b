"""servo_loop: replica servo loop gain, broken at the gate line vg, codes 1 and 8."""

import numpy as np

from lewleak import measure, netlist, spice, stimulus

GATE = "xneuron.xcore.vg"
DRIVER = "xneuron.xcore.vg_drv"


def run(units, cells, voltage):
    tag = "%s%d" % ("v" if voltage else "i", units)
    body = "\n".join([
        stimulus.idle_neuron(units),
        "vprobe %s %s dc 0 ac %d" % (GATE, DRIVER, 1 if voltage else 0),
        "iprobe 0 %s dc 0 ac %d" % (GATE, 0 if voltage else 1),
    ]) + """
.control
set wr_singlescale
set wr_vecnames
save %s %s vprobe#branch
ac dec 20 10 100meg
let ar = real(v(%s))
let ai = imag(v(%s))
let br = real(v(%s))
let bi = imag(v(%s))
let qr = real(vprobe#branch)
let qi = imag(vprobe#branch)
wrdata loop%s.dat ar ai br bi qr qi
.endc
""" % (GATE, DRIVER, DRIVER, DRIVER, GATE, GATE, tag)
    spice.run("loop" + tag, body, cells=cells)
    return spice.read_table(spice.corner()["dir"] / ("loop%s.dat" % tag))


def margin(units, cells):
    volt = run(units, cells, voltage=True)
    curr = run(units, cells, voltage=False)
    gain = measure.loop_gain(volt["ar"] + 1j * volt["ai"], volt["br"] + 1j * volt["bi"],
                             curr["qr"] + 1j * curr["qi"])
    pm, crossover = measure.phase_margin(volt["frequency"], gain)
    return pm, crossover, abs(gain[0])


def main():
    cells = netlist.split_node(spice.corner()["netlist"].read_text(), "lewleak_core", "xservo", "vg", "vg_drv")
    figures = {}
    for units in (1, 8):
        pm, crossover, dc = margin(units, cells)
        figures["pm_code%d_deg" % units] = pm
        figures["crossover_code%d_khz" % units] = crossover * 1e-3
        figures["dc_gain_code%d_db" % units] = 20 * np.log10(dc)
    spice.report(phase_margin_deg=min(figures["pm_code1_deg"], figures["pm_code8_deg"]),
                 crossover_khz=min(figures["crossover_code1_khz"], figures["crossover_code8_khz"]), **figures)


if __name__ == "__main__":
    spice.bench("servo_loop", main)

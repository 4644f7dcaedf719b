"""servo_loop: replica servo loop gain, broken at the servo's output on the gate line vg, codes 1 and 8."""

import re

import numpy as np

from lewleak import measure, netlist, spice, stimulus

CORE = "xneuron.xcore"
GATE = CORE + ".vg"
DRIVER = CORE + ".vg_drv"


def core_body(text):
    pattern = re.compile(r"^\.subckt\s+lewleak_core\b.*?^\.ends", re.M | re.S | re.I)
    found = pattern.findall(text)
    if len(found) != 1:
        raise ValueError("subcircuit lewleak_core appears %d times" % len(found))
    return found[0]


def servo_net(name):
    return name.lower().startswith("xservo_") or name.lower() == "ib_srv"


def driver_terminals(words):
    """Positions of vg among a flat device's terminals when the device belongs to the servo.

    The servo's output devices are the transistors with a channel on vg and the gate on a servo
    net, and the resistor on vg, which is the first segment of the Miller resistor. Wiring
    capacitance between vg and the servo's own nets stays with the servo as well.
    """
    name = words[0].lower()
    if name.startswith("x") and len(words) > 5 and re.match(r"sg13_lv_[np]mos$", words[5], re.I):
        drain, gate, source = words[1:4]
        if servo_net(gate):
            return [k for k in (1, 3) if words[k] == "vg"]
    elif name.startswith("x") and len(words) > 4 and words[4].lower() == "rppd":
        return [k for k in (1, 2) if words[k] == "vg"]
    elif name.startswith("c") and len(words) > 3:
        ends = words[1:3]
        if "vg" in ends and any(servo_net(end) for end in ends):
            return [k for k in (1, 2) if words[k] == "vg"]
    return []


def break_loop(text):
    """Move the servo amplifier's output from vg to vg_drv in either view of the core.

    Every feedback path of the servo passes through its output, including the weak one from vg
    into mid, so the loop is broken there rather than at the input pair.
    """
    body = core_body(text)
    if re.search(r"^xservo\s", body, re.M | re.I):
        return netlist.split_node(text, "lewleak_core", "xservo", "vg", "vg_drv")
    lines = body.splitlines()
    moved = {"mos": 0, "rppd": 0}
    for k, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        ports = driver_terminals(words)
        for port in ports:
            words[port] = "vg_drv"
        if ports:
            lines[k] = " ".join(words)
            if words[0].lower().startswith("x"):
                moved["rppd" if words[4].lower() == "rppd" else "mos"] += 1
    if moved["mos"] < 2 or moved["rppd"] != 1:
        raise ValueError("servo output not found in the extracted core (%d transistors, %d resistors)"
                         % (moved["mos"], moved["rppd"]))
    return text.replace(body, "\n".join(lines))


def pair_devices(text):
    """The servo pair's side on m: one instance in the schematic, its fingers once extracted."""
    body = core_body(text)
    if re.search(r"^xservo\s", body, re.M | re.I):
        return [CORE + ".xservo.xp1"]
    fingers = [line.split()[0].lower() for line in body.splitlines()
               if re.match(r"x\S*\s+\S+\s+m\s+\S+\s+\S+\s+sg13_lv_pmos\b", line, re.I)]
    if not fingers:
        raise ValueError("no pmos of the core has its gate on m")
    return ["%s.%s" % (CORE, name) for name in fingers]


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
    spice.run("loop" + tag, body, cells=cells, reset_open=True)
    return spice.read_table(spice.corner()["dir"] / ("loop%s.dat" % tag))


def margin(units, cells):
    volt = run(units, cells, voltage=True)
    curr = run(units, cells, voltage=False)
    gain = measure.loop_gain(volt["ar"] + 1j * volt["ai"], volt["br"] + 1j * volt["bi"],
                             curr["qr"] + 1j * curr["qi"])
    pm, crossover = measure.phase_margin(volt["frequency"], gain)
    return pm, crossover, abs(gain[0])


def pair_gm_id(devices):
    """gm/Id of the servo pair's inp side at the locked operating point, code 1."""
    models = ["@n.%s.nsg13_lv_pmos" % device for device in devices]
    gm = " + ".join("%s[gm]" % model for model in models)
    ids = " + ".join("abs(%s[ids])" % model for model in models)
    body = stimulus.idle_neuron(1) + """
.control
set wr_singlescale
set wr_vecnames
op
let gm = %s
let ids = %s
let gmid = gm / ids
wrdata pair.dat gmid
.endc
""" % (gm, ids)
    spice.run("pair", body, reset_open=True)
    return float(spice.read_table(spice.corner()["dir"] / "pair.dat")["gmid"][0])


def main():
    text = spice.corner()["netlist"].read_text()
    cells = break_loop(text)
    figures = {}
    for units in (1, 8):
        pm, crossover, dc = margin(units, cells)
        figures["pm_code%d_deg" % units] = pm
        figures["crossover_code%d_khz" % units] = crossover * 1e-3
        figures["dc_gain_code%d_db" % units] = 20 * np.log10(dc)
    spice.report(phase_margin_deg=min(figures["pm_code1_deg"], figures["pm_code8_deg"]),
                 crossover_khz=min(figures["crossover_code1_khz"], figures["crossover_code8_khz"]),
                 dc_gain_db=min(figures["dc_gain_code1_db"], figures["dc_gain_code8_db"]),
                 pair_gm_id=pair_gm_id(pair_devices(text)), **figures)


if __name__ == "__main__":
    spice.bench("servo_loop", main)

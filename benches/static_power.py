"""static_power: whole neuron at code 2, clock running, no input; mean power over 100 cycles."""

import re

import numpy as np

from lewleak import measure, spice, stimulus

STOP = 2.6e-6
START = 0.6e-6
RELEASE = 100e-9

# blocks of the neuron, each fed through its own pin of the bench's copy
NEURON_BLOCKS = {"xmirror": "mirror", "xinput": "input", "xcore": "core", "xreset": "reset",
                 "xctrl": "logic"}

# Blocks inside the core, told apart by the instance name in the schematic and, in the flat
# extracted core, by the nets of each element on vdd (a mark ending in an underscore is a prefix).
# The first match wins, and the core's wiring to vdd stays on its own pin.
CORE_INSTANCES = {"xarray": "array", "xservo": "servo", "xcmp": "comparator"}
CORE_BLOCKS = (
    ("array", ("xarray_",)),
    ("latch", ("xcmp_xlat_",)),
    ("preamp", ("xcmp_xpre_", "ib_pre")),
    ("latch", ("cmp", "clk")),
    ("servo", ("xservo_", "ib_srv", "vg", "mid", "m")),
)


def core_block(words):
    """The block of one element line of the core that has a terminal on vdd, or None."""
    if words[0].lower() in CORE_INSTANCES:
        return CORE_INSTANCES[words[0].lower()]
    if words[0][0].lower() in "cr":
        return None
    names = [word.lower() for word in words[1:] if "=" not in word]
    for block, marks in CORE_BLOCKS:
        for mark in marks:
            if any(name.startswith(mark) if mark.endswith("_") else name == mark for name in names):
                return block
    return None


def unwrapped(lines):
    """Netlist lines with each continuation joined to the line it continues."""
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def split_core(cells):
    """The cell netlist with each block of lewleak_core on its own supply pin; returns the blocks."""
    match = re.search(r"^\.subckt\s+lewleak_core\b(.*?)^\.ends\b[^\n]*", cells, re.M | re.S | re.I)
    if not match:
        raise ValueError("the cell netlist holds no lewleak_core")
    joined = unwrapped(match.group(0).splitlines())
    blocks = []
    for k, line in enumerate(joined[1:-1], 1):
        words = line.split()
        if not words or words[0][0] in "*." or "vdd" not in words[1:]:
            continue
        block = core_block(words)
        if block is None:
            continue
        if block not in blocks:
            blocks.append(block)
        joined[k] = " ".join("vdd_" + block if word == "vdd" and n > 0 else word
                             for n, word in enumerate(words))
    if not blocks:
        raise ValueError("no element of lewleak_core sits on vdd")
    joined[0] += " " + " ".join("vdd_" + block for block in blocks)
    return cells[:match.start()] + "\n".join(joined) + "\n" + cells[match.end():], blocks


def split_neuron(text, core_blocks):
    """The neuron with each block's supply and each core block's supply on its own pin."""
    pins = ["vdd_" + name for name in NEURON_BLOCKS.values()] + ["vdd_" + block for block in core_blocks]
    lines = []
    for line in unwrapped(text.splitlines()):
        words = line.split()
        if words and words[0].lower() == ".subckt" and words[1] == "lewleak_neuron":
            line += " " + " ".join(pins)
        elif words and words[0] in NEURON_BLOCKS:
            if words[1] != "vdd":
                raise ValueError("%s has no vdd as its first pin" % words[0])
            words[1] = "vdd_" + NEURON_BLOCKS[words[0]]
            if words[0] == "xcore":
                words[-1:-1] = ["vdd_" + block for block in core_blocks]
            line = " ".join(words)
        lines.append(line)
    missing = [name for name in NEURON_BLOCKS if not any(line.split()[:1] == [name] for line in lines)]
    if missing:
        raise ValueError("the neuron has no " + ", ".join(missing))
    return "\n".join(lines) + "\n", pins


def main():
    settings = spice.corner()
    cells, core_blocks = split_core(settings["netlist"].read_text())
    neuron, pins = split_neuron(spice.neuron_netlist(False), core_blocks)

    # the bench's own reference and spike load on pins of their own too
    sources = pins + ["vdd_reference", "vdd_load"]
    body = stimulus.running_neuron(2, None, release=RELEASE)
    body = body.replace("iref vdd iref", "iref vdd_reference iref")
    body = body.replace("spike vdd vss sg13g2_inv_1", "spike vdd_load vss sg13g2_inv_1")
    body = body.replace(stimulus.neuron(),
                        stimulus.neuron().replace(" lewleak_neuron", " %s lewleak_neuron" % " ".join(pins)))
    body += "\n" + "\n".join("vsup_%s vdd %s 0" % (pin[4:], pin) for pin in sources)

    # A CMOS clock driver on vdd draws from its supply the charge that it pushes into the clock
    # pin while the clock rises and stays high. The bench's source takes back through the 50 ohm
    # what the pin returns on the falling edge, so the pin's share is vdd times the charge of
    # the rising and high halves, not the source's net power. The charge is taken over those
    # halves rather than from the current's sign, which would rectify the alternation of a
    # trapezoidal step's current (design note "Whole-neuron runs stopped at clock edges").
    blocks = [pin[4:] for pin in sources]
    measures = "\n".join(
        "let supply_%s = v(vdd) * vsup_%s#branch\n"
        "meas tran power_%s avg supply_%s from=%g to=%g\n"
        "let %s_uw = power_%s * 1e6\n"
        'echo "%s_uw = $&%s_uw"' % ((block, block) + (block, block, START, STOP) + (block, block) * 2)
        for block in blocks)
    body += """
.control
set wr_singlescale
set wr_vecnames
save vdd#branch vdd vclk_src#branch spike xneuron.mem_rst %s
{tran}
let supply = -v(vdd) * vdd#branch
let drive = -vclk_src#branch
meas tran supply_power avg supply from=%g to=%g
let supply_uw = supply_power * 1e6
echo "supply_uw = $&supply_uw"
%s
wrdata clock.dat drive v(spike) v(xneuron.mem_rst)
.endc
""" % (" ".join("vsup_%s#branch" % block for block in blocks), START, STOP, measures)
    run = spice.run_clocked("power", body, STOP, cells=cells, neuron=neuron)
    supply = spice.value(run.log, "supply_uw")
    powers = {block: spice.value(run.log, "%s_uw" % block) for block in blocks}
    table = spice.read_table(settings["dir"] / "clock.dat")
    time = table["time"]
    period = stimulus.CLOCK_PERIOD
    first = np.ceil((START - stimulus.CLOCK_DELAY) / period)
    rises = stimulus.CLOCK_DELAY + period * np.arange(first, first + round((STOP - START) / period))
    charge = measure.window_charge(time, table["drive"], rises, rises + period / 2)
    clock = settings["vdd"] * charge / (STOP - START) * 1e6
    if supply <= 0 or clock <= 0:
        raise ValueError("a source takes power in: supply %g uW, clock %g uW" % (supply, clock))
    unassigned = supply - sum(powers.values())
    if abs(unassigned) > 0.01 * supply:
        raise ValueError("the blocks add up to %g uW of a %g uW supply" % (supply - unassigned, supply))

    released = time >= RELEASE
    stray = measure.stray_events(time[released], table["v(xneuron.mem_rst)"][released],
                                 table["v(spike)"][released], settings["vdd"] / 2,
                                 stimulus.FIRST_EDGE, period)
    figures = {"power_uw": supply + clock, "supply_uw": supply, "clock_uw": clock}
    figures.update(("%s_uw" % block, power) for block, power in powers.items())
    figures.update(stray_events=stray, step_limit_ns=run.step_limit * 1e9,
                   accepted_points=run.accepted_points)
    spice.report(**figures)


if __name__ == "__main__":
    spice.bench("static_power", main)

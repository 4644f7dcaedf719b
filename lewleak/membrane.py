"""Membrane decay of the idle neuron, shared by the time-constant benches."""

import re

import numpy as np

from lewleak import measure, spice, stimulus

STEP = 0.1
TAU_CODE1 = 8e-6

# the membrane that no trim bit switches, in trim steps, from cmem at trim 0 and 63 on the
# extracted core at tt
TRIM_FIXED_STEPS = 80.9
TOP_TRIM = (1 << stimulus.TRIM_BITS) - 1

# window of the trimmed tau(1), and the bound of tau(8)
TRIM_LOW, TRIM_HIGH = 8.0e-6, 8.3e-6
TAU_CODE8_MAX = 1.0e-6

# tau_drift's temperatures, close enough that a bump in the curve shows
DRIFT_TEMPERATURES = (-40, -20, 0, 27, 50, 85, 105, 125)


def suffix(temp=None, trim_word=stimulus.DEFAULT_TRIM):
    """The part of a decay's name that gives a temperature and trim other than the corner's and the default."""
    text = "" if temp is None else "_%+d" % temp
    if trim_word != stimulus.DEFAULT_TRIM:
        text += "_trim%d" % trim_word
    return text


def decay_name(units, temp=None, trim_word=stimulus.DEFAULT_TRIM):
    return "decay%d%s" % (units, suffix(temp, trim_word))


def _transient(units, name):
    tau = TAU_CODE1 / units
    return "tran %g %g 0 %g\nwrdata %s.dat v(xneuron.vmem)" % (tau / 400, 5 * tau, tau / 100, name)


def _fit(units, name):
    table = spice.read_table(spice.corner()["dir"] / (name + ".dat"))
    time, vmem = table["time"], table["v(xneuron.vmem)"]
    window = time >= 0.02 * TAU_CODE1 / units
    fitted, v_inf, _ = measure.fit_decay(time[window], vmem[window])
    return fitted, v_inf


def _idle_decay(units, trim_word):
    # clk is held high, which keeps the latch in its reset half. Evaluating on a stopped clock it
    # snapped without an edge as vmem passed the threshold, and put a bump into the drift curve.
    # The node shunt stays, because the off devices at -40 C leave nodes with almost no conductance.
    return stimulus.idle_neuron(units, trim_word=trim_word, clock_level="{vdd}") + "\n.option " + spice.NODE_SHUNT


def _decay_deck(units, trim_word, steps, start=None):
    include = "\n.include %s" % start if start else ""
    return _idle_decay(units, trim_word) + include + """
.ic v(xneuron.vmem)=%g
.control
set wr_singlescale
set wr_vecnames
save xneuron.vmem
%s
.endc
""" % (stimulus.V_REST + STEP, "\n".join(steps))


def decay(units, temp=None, trim_word=stimulus.DEFAULT_TRIM):
    """Release vmem from rest + 100 mV; fit tau with a free asymptote. Returns (tau, v_inf)."""
    name = decay_name(units, temp, trim_word)
    spice.run(name, _decay_deck(units, trim_word, [_transient(units, name)]), temp=temp, reset_open=True)
    return _fit(units, name)


def decays(name, codes, temp=None, trim_word=stimulus.DEFAULT_TRIM, start=None, keep_ends=False):
    """The decays of several codes in one run, each as decay() would run it. Returns {units: (tau, v_inf)}.

    The code sources are altered between the transients, which leaves the sample's mismatch as it
    is. start names a file of .nodeset lines for each operating point, and keep_ends writes the
    node voltages at the end of each decay to its name + ".nodes".
    """
    steps = []
    for units in codes:
        word = units - 1
        for bit in range(3):
            steps.append("alter vcode%d dc = %s" % (bit, spice.corner()["vdd"] if word >> bit & 1 else 0))
        steps.append(_transient(units, decay_name(units, temp, trim_word)))
        if keep_ends:
            steps.append("wrnodev %s.nodes" % decay_name(units, temp, trim_word))
    spice.run(name, _decay_deck(codes[0], trim_word, steps, start), temp=temp, reset_open=True)
    return {units: _fit(units, decay_name(units, temp, trim_word)) for units in codes}


def start(ends, name, moved=0.01):
    """Write NAME.nodeset, the neuron's inner nodes at the end of the decays named in ends.

    A node that moves by more than moved volts from one of these decays to another is left out,
    because a nodeset taken at another code sent the operating point back to gmin stepping. vmem
    is left to its .ic. Returns the file's path.
    """
    states = []
    for end in ends:
        text = (spice.corner()["dir"] / (end + ".nodes")).read_text()
        found = re.findall(r"^\.ic v\((\S+)\) = (\S+)$", text, re.M)
        if not found:
            raise spice.SimulationError("%s.nodes holds no node voltages" % end)
        states.append({node: float(volts) for node, volts in found})
    first, others = states[0], states[1:]
    lines = []
    for node, volts in first.items():
        if not node.startswith("xneuron.") or node == "xneuron.vmem":
            continue
        if all(node in other and abs(other[node] - volts) <= moved for other in others):
            lines.append(".nodeset v(%s)=%.6g\n" % (node, volts))
    path = spice.corner()["dir"] / (name + ".nodeset")
    path.write_text("".join(lines))
    return path


def capacitance(units, name, frequency=1e4, trim_word=stimulus.DEFAULT_TRIM):
    """Membrane capacitance of the idle neuron from the imaginary part of its admittance at vmem."""
    return capacitances(units, name, {name: trim_word}, frequency)[name]


def capacitances(units, name, words, frequency=1e4):
    """capacitance() at several trims in one run: words maps each result's name to its trim code.

    The deck starts at the first code, and the trim sources are altered before each later ac run.
    Returns {name: farads}.
    """
    steps = []
    for count, (result, word) in enumerate(words.items()):
        if count:
            for bit in range(stimulus.TRIM_BITS):
                steps.append("alter vtrim%d dc = %s" % (bit, spice.corner()["vdd"] if word >> bit & 1 else 0))
        steps.append("ac lin 1 %g %g\nlet y = 1 / v(xneuron.vmem)\nlet yi = imag(y)\nwrdata %s.dat yi"
                     % (frequency, frequency, result))
    body = stimulus.idle_neuron(units, trim_word=next(iter(words.values()))) + """
iprobe 0 xneuron.vmem dc 0 ac 1
.control
set wr_singlescale
set wr_vecnames
save xneuron.vmem
%s
.endc
""" % "\n".join(steps)
    spice.run(name, body, reset_open=True)
    found = {}
    for result in words:
        table = spice.read_table(spice.corner()["dir"] / (result + ".dat"))
        found[result] = float(table["yi"][0]) / (2 * np.pi * frequency)
        if not found[result] > 0:
            raise ValueError("membrane admittance is not capacitive")
    return found


def trim_aim(tau_code1, tau_code8):
    """tau(1) halfway between 8 us and the lower of 8.3 us and the code-8 bound times tau(1)/tau(8)."""
    return (TRIM_LOW + min(TRIM_HIGH, TAU_CODE8_MAX * tau_code1 / tau_code8)) / 2


def trim_pick(tau, word, target):
    """The trim that scales tau, measured at word, to target, with C in proportion to the fixed steps + code."""
    wanted = (TRIM_FIXED_STEPS + word) * target / tau - TRIM_FIXED_STEPS
    return min(max(int(round(wanted)), 0), TOP_TRIM)

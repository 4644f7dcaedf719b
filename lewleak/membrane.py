"""Membrane decay of the idle neuron, shared by the time-constant benches."""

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


def decay(units, temp=None, trim_word=stimulus.DEFAULT_TRIM):
    """Release vmem from rest + 100 mV; fit tau with a free asymptote. Returns (tau, v_inf)."""
    tau = TAU_CODE1 / units
    name = "decay%d" % units if temp is None else "decay%d_%+d" % (units, temp)
    if trim_word != stimulus.DEFAULT_TRIM:
        name += "_trim%d" % trim_word
    # clk is held high, which keeps the latch in its reset half. Evaluating on a stopped clock it
    # snapped without an edge as vmem passed the threshold, and put a bump into the drift curve.
    # The node shunt stays, because the off devices at -40 C leave nodes with almost no conductance.
    body = stimulus.idle_neuron(units, trim_word=trim_word, clock_level="{vdd}") + "\n.option " + spice.NODE_SHUNT + """
.ic v(xneuron.vmem)=%g
.control
set wr_singlescale
set wr_vecnames
save xneuron.vmem
tran %g %g 0 %g
wrdata %s.dat v(xneuron.vmem)
.endc
""" % (stimulus.V_REST + STEP, tau / 400, 5 * tau, tau / 100, name)
    spice.run(name, body, temp=temp, reset_open=True)
    table = spice.read_table(spice.corner()["dir"] / (name + ".dat"))
    time, vmem = table["time"], table["v(xneuron.vmem)"]
    window = time >= 0.02 * tau
    fitted, v_inf, _ = measure.fit_decay(time[window], vmem[window])
    return fitted, v_inf


def capacitance(units, name, frequency=1e4, trim_word=stimulus.DEFAULT_TRIM):
    """Membrane capacitance of the idle neuron from the imaginary part of its admittance at vmem."""
    body = stimulus.idle_neuron(units, trim_word=trim_word) + """
iprobe 0 xneuron.vmem dc 0 ac 1
.control
set wr_singlescale
set wr_vecnames
save xneuron.vmem
ac lin 1 %g %g
let y = 1 / v(xneuron.vmem)
let yi = imag(y)
wrdata %s.dat yi
.endc
""" % (frequency, frequency, name)
    spice.run(name, body, reset_open=True)
    table = spice.read_table(spice.corner()["dir"] / (name + ".dat"))
    farads = float(table["yi"][0]) / (2 * np.pi * frequency)
    if not farads > 0:
        raise ValueError("membrane admittance is not capacitive")
    return farads


def trim_aim(tau_code1, tau_code8):
    """tau(1) halfway between 8 us and the lower of 8.3 us and the code-8 bound times tau(1)/tau(8)."""
    return (TRIM_LOW + min(TRIM_HIGH, TAU_CODE8_MAX * tau_code1 / tau_code8)) / 2


def trim_pick(tau, word, target):
    """The trim that scales tau, measured at word, to target, with C in proportion to the fixed steps + code."""
    wanted = (TRIM_FIXED_STEPS + word) * target / tau - TRIM_FIXED_STEPS
    return min(max(int(round(wanted)), 0), TOP_TRIM)

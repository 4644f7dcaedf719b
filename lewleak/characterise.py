"""Block simulations that give the behavioural model its parameters, at the run's corner.

Every run instantiates the neuron, so signoff's netlist (the extracted core where it has one)
is what the model is fitted to.
"""

import numpy as np

from lewleak import measure, membrane, model, spice, stimulus

# the code and threshold of the model benches, off the pulse train's code 2 and 100 mV. Two
# pulses at 12 MHz lift vmem at most 21 mV (fast_hot) and three at 5 MHz at least 25.6 mV
# (slow_cold), so the trip point sits 2 mV from both and no spike hangs on a slow decision at a
# fraction of a millivolt's overdrive. 7 us of input hold over 10 spikes.
UNITS = 3
THRESHOLD = 0.023

# the model is fitted at the default trim, where the capacitance of the first release is kept
TRIM = stimulus.DEFAULT_TRIM

# the span of the conductance table, and the point at which it is printed
SPAN = 0.1
G_POINT = 0.05

# the comparator ramp: from 5 mV below the threshold to 5 mV above at 20 mV/us, 0.4 mV a cycle
RAMP_HALF = 0.005
RAMP_START = 200e-9
RAMP_TIME = 0.5e-6
RELEASE = 100e-9

# the trapezoidal attempt at a 0.5 ns step limit and reltol 1e-4. At 1 ns and reltol 1e-3 a slow
# decision, 2 to 3 ns after the falling clock edge, fell inside one step in which the logic's
# flip-flops changed state with the clock low (design note "Logic state jumps in clocked runs").
ATTEMPTS = ((0.5e-9, "method=trap reltol=1e-4"), spice.CLOCKED_ATTEMPTS[1])


def leak(units):
    """Conductance table over 0 to SPAN above rest, and the current into vmem at rest."""
    body = stimulus.idle_neuron(units, trim_word=TRIM) + "\nvforce xneuron.vmem 0 dc %g" % stimulus.V_REST + """
.control
set wr_singlescale
set wr_vecnames
save vforce#branch vrest
op
let start = v(vrest)
let stop = start + %g
dc vforce $&start $&stop 0.0025
let ileak = -vforce#branch
wrdata model_leak.dat ileak v(vrest)
.endc
""" % SPAN
    spice.run("model_leak", body, reset_open=True)
    table = spice.read_table(spice.corner()["dir"] / "model_leak.dat")
    above, conductance, i_rest = measure.leak_table(table["v-sweep"], table["ileak"], table["v(vrest)"][0])
    if above[-1] < SPAN - 1e-4:
        raise ValueError("leak sweep stopped %g V above rest" % above[-1])
    return above, conductance, -i_rest


def charge(units, above_rest, pulses=4, period=100e-9, delay=200e-9):
    """Charge of one 20 ns input pulse into vmem held above_rest by a bench source."""
    body = "\n".join([
        stimulus.supplies(),
        stimulus.threshold(),
        stimulus.code(units),
        stimulus.clock(running=False),
        stimulus.reset(release=None),
        stimulus.pulses(rate=1 / period, delay=delay),
        stimulus.spike_load(),
        stimulus.neuron(trim_word=TRIM),
        "vforce force_s 0 dc %g" % (stimulus.V_REST + above_rest),
        "rforce force_s xneuron.vmem 1",
    ]) + """
.control
set wr_singlescale
set wr_vecnames
save vforce#branch
tran 0.1n %g 0 0.5n
let iin = vforce#branch
wrdata model_charge.dat iin
.endc
""" % (delay + pulses * period)
    spice.run("model_charge", body, reset_open=True)
    table = spice.read_table(spice.corner()["dir"] / "model_charge.dat")
    # the source sinks what the input stage drives into vmem, so its branch current rises by it
    starts = delay - 10e-9 + period * np.arange(pulses)
    return measure.pulse_charge(table["time"], table["iin"], starts, starts + 80e-9,
                                delay - 110e-9, delay - 10e-9)


def comparator_and_reset(units, threshold):
    """Trip point against the threshold on a slow rise of vmem, and the mem_rst width after it.

    The whole neuron runs clocked, with vmem pulled up through 20 kohm, so its first spike marks
    the trip and the reset that follows it is the dead time. The pull drops below the threshold
    at the top of the ramp, because a second firing decision after the reset stopped the
    trapezoidal run at typical. Returns (offset, dead time, run).
    """
    low = stimulus.V_REST + threshold - RAMP_HALF
    high = stimulus.V_REST + threshold + RAMP_HALF
    stop = RAMP_START + RAMP_TIME + 200e-9
    body = "\n".join([
        stimulus.supplies(),
        stimulus.threshold(threshold),
        stimulus.code(units),
        stimulus.clock(),
        stimulus.reset(release=RELEASE),
        stimulus.pulses(rate=None),
        stimulus.spike_load(),
        stimulus.neuron(trim_word=TRIM),
        "vramp ramp_s 0 pwl(0 %g %g %g %g %g %g %g)" % (low, RAMP_START, low, RAMP_START + RAMP_TIME, high,
                                                    RAMP_START + RAMP_TIME + 10e-9, low - RAMP_HALF),
        "rramp ramp_s xneuron.vmem 20k",
    ]) + """
.control
set wr_singlescale
set wr_vecnames
save spike xneuron.vmem xneuron.mem_rst vth vrest
{tran}
wrdata model_trip.dat v(spike) v(xneuron.vmem) v(xneuron.mem_rst) v(vth) v(vrest)
.endc
"""
    run = spice.run_clocked("model_trip", body, stop, attempts=ATTEMPTS)
    table = spice.read_table(spice.corner()["dir"] / "model_trip.dat")
    time = table["time"]
    vdd = spice.corner()["vdd"]
    spikes = measure.crossings(time, table["v(spike)"], vdd / 2)
    if spikes.size == 0:
        raise ValueError("no spike on the ramp through the threshold")
    if measure.stray_events(time, table["v(xneuron.mem_rst)"], table["v(spike)"], vdd / 2, stimulus.FIRST_EDGE,
                            stimulus.CLOCK_PERIOD):
        raise ValueError("spike or mem_rst rose out of the logic's sequence in the trip run")
    decided = measure.decision_edge(spikes[0], stimulus.FIRST_EDGE, stimulus.CLOCK_PERIOD)
    if decided < RAMP_START:
        raise ValueError("spike before the ramp began")
    above = np.interp(decided, time, table["v(xneuron.vmem)"] - table["v(vrest)"])
    applied = np.interp(decided, time, table["v(vth)"] - table["v(vrest)"])
    widths = measure.pulse_widths(time, table["v(xneuron.mem_rst)"], vdd / 2)
    if widths.size == 0:
        raise ValueError("no complete reset after the spike")
    return above - applied, float(widths[0]), run


def parameters(units, threshold):
    """Every parameter of the model at code n = units; returns (parameters, clocked run)."""
    farads = membrane.capacitance(units, "model_cmem", trim_word=TRIM)
    above, conductance, offset = leak(units)
    coulombs = charge(units, threshold / 2)
    trip, dead, run = comparator_and_reset(units, threshold)
    found = model.Parameters(capacitance=farads, above_rest=above, conductance=conductance,
                             offset_current=offset, charge=coulombs, threshold_offset=trip,
                             dead_time=dead)
    return model.check(found), run


def figures(found):
    """The printed figures of a parameter set."""
    return {
        "charge_fc": found.charge * 1e15,
        "cmem_pf": found.capacitance * 1e12,
        "g_ns": float(np.interp(G_POINT, found.above_rest, found.conductance)) * 1e9,
        "offset_na": found.offset_current * 1e9,
        "dead_ns": found.dead_time * 1e9,
        "threshold_offset_mv": found.threshold_offset * 1e3,
    }

"""Behavioural model of the neuron, with parameters from block simulations.

The membrane follows

    C dv/dt = -G(v) (v - v_rest) + I_offset + q sum_k delta(t - t_k)

between clock edges. The latch decides on the falling clock edge whether v - v_rest has reached
the threshold plus the comparator's offset, and the control logic registers the decision on the
next rising edge, as the RTL does: a spike for one cycle, the membrane held at rest for the dead
time, and decisions ignored until the hold-off count has run out. The release of rst_n reaches
the registers through a two-edge synchroniser.
"""

import json
import math
from collections import namedtuple

import numpy as np

CLOCK_PERIOD = 20e-9
# middle of the first rising edge of stimulus.clock()
FIRST_EDGE = 5.5e-9
# the hold-off count that a spike loads, and the count above which mem_rst stays high
HOLD_CYCLES = 9
RESET_ABOVE = 2
# rising edges at or after the release of rst_n that pass in the synchroniser
SYNC_CYCLES = 2

Parameters = namedtuple("Parameters", [
    "capacitance",       # F
    "above_rest",        # V above rest at which the conductance is given, increasing from 0
    "conductance",       # S, large-signal (I(v) - I(rest)) / (v - v_rest)
    "offset_current",    # A into the membrane at rest with the input off
    "charge",            # C per input pulse
    "threshold_offset",  # V, the comparator's trip point against the threshold
    "dead_time",         # s, the mem_rst width after a spike
])

FIELDS = Parameters._fields


def check(parameters):
    """Return parameters with arrays in place of lists; a missing or garbled field fails."""
    if not isinstance(parameters, Parameters):
        raise ValueError("not a parameter set")
    scalars = {}
    for name in ("capacitance", "offset_current", "charge", "threshold_offset", "dead_time"):
        number = getattr(parameters, name)
        if isinstance(number, bool) or not isinstance(number, (int, float)) or not math.isfinite(number):
            raise ValueError("%s is not a finite number: %r" % (name, number))
        scalars[name] = float(number)
    for name in ("capacitance", "charge", "dead_time"):
        if scalars[name] <= 0:
            raise ValueError("%s must be positive" % name)
    above = np.asarray(parameters.above_rest, dtype=float)
    conductance = np.asarray(parameters.conductance, dtype=float)
    if above.ndim != 1 or above.shape != conductance.shape or above.size < 2:
        raise ValueError("conductance needs two or more points, one for each voltage")
    if not (np.all(np.isfinite(above)) and np.all(np.isfinite(conductance))):
        raise ValueError("conductance table holds a non-finite value")
    if np.any(np.diff(above) <= 0) or above[0] < 0:
        raise ValueError("voltages above rest must increase from zero up")
    if np.any(conductance <= 0):
        raise ValueError("conductance must be positive")
    return parameters._replace(above_rest=above, conductance=conductance, **scalars)


def save(parameters, path, about):
    """Write a parameter set as JSON, with a line saying which run it came from."""
    parameters = check(parameters)
    record = {"about": about}
    for name in FIELDS:
        value = getattr(parameters, name)
        record[name] = value.tolist() if isinstance(value, np.ndarray) else value
    with open(path, "w") as out:
        json.dump(record, out, indent=1)
        out.write("\n")


def load(path):
    """Read a parameter set written by save; returns (parameters, about)."""
    with open(path) as source:
        try:
            record = json.load(source)
        except json.JSONDecodeError as error:
            raise ValueError("%s is not a parameter file: %s" % (path, error))
    missing = [name for name in FIELDS if name not in record]
    if missing or "about" not in record:
        raise ValueError("%s lacks %s" % (path, ", ".join(missing or ["about"])))
    return check(Parameters(**{name: record[name] for name in FIELDS})), record["about"]


def scaled(parameters, factor):
    """The same neuron with factor times the leak conductance (another code)."""
    return parameters._replace(conductance=np.asarray(parameters.conductance) * factor)


def _decay(parameters, volts, span, step):
    """Integrate the leak over span from volts above rest, in pieces of at most step.

    Each piece is solved exactly with the conductance held at its starting value.
    """
    pieces = max(1, math.ceil(span / step - 1e-9))
    piece = span / pieces
    for _ in range(pieces):
        g = float(np.interp(volts, parameters.above_rest, parameters.conductance))
        settled = parameters.offset_current / g
        volts = settled + (volts - settled) * math.exp(-g * piece / parameters.capacitance)
    return volts


def run(parameters, pulse_times, threshold, stop, release=100e-9, step=2e-9, width=20e-9,
        clock_period=CLOCK_PERIOD, first_edge=FIRST_EDGE):
    """Spike times (the rising clock edges that raise spike) up to stop.

    pulse_times are the charge centres of the input pulses, of the given width, threshold is in
    volts above rest and rst_n rises at release. The membrane is held at rest until the third
    rising edge after release and for dead_time after every spike, and pulses meanwhile go to
    vrest. A pulse that spans the end of a hold brings the share of its charge that comes after.
    """
    parameters = check(parameters)
    if not step > 0 or not stop > 0:
        raise ValueError("step and stop must be positive")
    pulses = np.sort(np.asarray(pulse_times, dtype=float))
    if pulses.ndim != 1 or not np.all(np.isfinite(pulses)):
        raise ValueError("pulse times must be finite")
    trip = threshold + parameters.threshold_offset

    # control logic in reset
    synchronising = SYNC_CYCLES
    count = RESET_ABOVE
    mem_rst = True
    held_until = math.inf
    decision = False

    volts = 0.0
    carried = 0.0
    now = 0.0
    spikes = []
    next_pulse = 0
    half = 0
    while True:
        edge = first_edge + half * clock_period / 2
        if edge > stop:
            break

        # pulses and the leak up to the edge
        while next_pulse < len(pulses) and pulses[next_pulse] <= edge:
            moment = pulses[next_pulse]
            if moment >= now:
                volts = _advance(parameters, volts, now, moment, held_until, step, carried)
                if now < held_until <= moment:
                    carried = 0.0
                now = moment
                if now >= held_until:
                    volts += parameters.charge / parameters.capacitance
                elif moment + width / 2 > held_until:
                    carried += parameters.charge * (moment + width / 2 - held_until) / width
            next_pulse += 1
        volts = _advance(parameters, volts, now, edge, held_until, step, carried)
        if now < held_until <= edge:
            carried = 0.0
        now = edge

        if half % 2:
            # falling edge: the latch decides
            decision = volts >= trip
        elif edge >= release and synchronising:
            synchronising -= 1
        elif edge >= release:
            # rising edge: the registers take their next state
            fire = decision and count == 0
            mem_rst = fire or count > RESET_ABOVE
            if fire:
                spikes.append(edge)
                held_until = edge + parameters.dead_time
                volts = 0.0
                carried = 0.0
                count = HOLD_CYCLES
            elif count:
                count -= 1
            if not mem_rst and held_until == math.inf:
                held_until = edge
        half += 1
    return np.asarray(spikes)


def _advance(parameters, volts, start, end, held_until, step, carried):
    """Membrane at end: at rest while held, and from the release on decaying from the carried charge."""
    if end < held_until:
        return 0.0
    if start < held_until:
        volts = carried / parameters.capacitance
    return _decay(parameters, volts, end - max(start, held_until), step)


def rate(parameters, input_rate, threshold, window=40e-6, step=2e-9, settle=2e-6):
    """Mean firing rate under a regular train at input_rate, over window after settle."""
    if input_rate <= 0:
        return 0.0
    stop = settle + window
    pulses = np.arange(200e-9, stop, 1.0 / input_rate)
    spikes = run(parameters, pulses, threshold, stop, step=step)
    counted = spikes[spikes >= settle]
    if counted.size < 2:
        return counted.size / window
    return (counted.size - 1) / (counted[-1] - counted[0])

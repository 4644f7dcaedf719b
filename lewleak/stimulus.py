"""Bench sources of the neuron's ports, with the impedances and edges of its port table."""

import random

V_REST = 0.2
CLOCK_PERIOD = 20e-9
RESET_GATE = "reset_gate"
EDGE = 1e-9

# the trim code that gives the first release's 2.03 pF on the extracted core, at which every
# bench runs unless it trims
TRIM_BITS = 6
DEFAULT_TRIM = 28


def supplies(ramp=None, segments=1):
    """Supply, reference current, rest and top voltages; ramp starts vdd from zero.

    A ramp drawn in several segments ends each in a breakpoint, which holds the step short while
    the supply comes up.
    """
    if segments < 1:
        raise ValueError("a ramp needs at least one segment")
    if ramp is None:
        source, reference = "vdd vdd 0 {vdd}", "iref vdd iref dc 1u"
    elif segments == 1:
        # the reference current comes up with the supply that feeds it
        source = "vdd vdd 0 pwl(0 0 %g {vdd})" % ramp
        reference = "iref vdd iref pwl(0 0 %g 1u)" % ramp
    else:
        fractions = [k / segments for k in range(segments + 1)]
        source = "vdd vdd 0 pwl(%s)" % " ".join("%g {%g*vdd}" % (ramp * x, x) for x in fractions)
        reference = "iref vdd iref pwl(%s)" % " ".join("%g %gu" % (ramp * x, x) for x in fractions)
    return "\n".join([
        source,
        "vss vss 0 0",
        reference,
        "vrest_src vrest_s 0 %g" % V_REST,
        "rrest vrest_s vrest 100",
        "vtop_src vtop_s 0 %g" % (V_REST + 0.1),
        "rtop vtop_s vtop 100",
    ])


def threshold(above_rest=0.1):
    return "vth_src vth_s 0 %g\nrth vth_s vth 1k" % (V_REST + above_rest)


def code(units):
    """Static code inputs for n = units connected leak units (code word n - 1)."""
    if not 1 <= units <= 8:
        raise ValueError("code must connect 1 to 8 units")
    word = units - 1
    lines = []
    for bit in range(3):
        level = "{vdd}" if word >> bit & 1 else "0"
        lines.append("vcode%d code%d_s 0 %s\nrcode%d code%d_s code%d 1k" % (bit, bit, level, bit, bit, bit))
    return "\n".join(lines)


def trim(word=DEFAULT_TRIM):
    """Static trim inputs, through 1 kohm like the code bits."""
    if not 0 <= word < 1 << TRIM_BITS:
        raise ValueError("trim code %r is not a %d-bit word" % (word, TRIM_BITS))
    lines = []
    for bit in range(TRIM_BITS):
        level = "{vdd}" if word >> bit & 1 else "0"
        lines.append("vtrim%d trim%d_s 0 %s\nrtrim%d trim%d_s trim%d 1k" % (bit, bit, level, bit, bit, bit))
    return "\n".join(lines)


def ramp_train(name, node, delay, high, period, steps):
    """A 0 to vdd pulse train as a PWL source with EDGE-long linear edges.

    Each edge is drawn as steps segments. The same waveform as a pulse source, but every
    segment end is a breakpoint, so the simulator steps through the edge in which the logic
    switches instead of stepping over it. Each breakpoint also restarts the step at a tenth of
    the segment, so segments are costly.
    """
    if steps < 1:
        raise ValueError("an edge needs at least one segment")
    if not (0 < high and high + 2 * EDGE < period):
        raise ValueError("pulse of %g s does not fit a period of %g s" % (high, period))
    points = [(0.0, 0.0), (delay, 0.0)]
    for k in range(1, steps + 1):
        points.append((delay + EDGE * k / steps, k / steps))
    points.append((delay + EDGE + high, 1.0))
    for k in range(1, steps + 1):
        points.append((delay + EDGE + high + EDGE * k / steps, 1.0 - k / steps))
    points.append((delay + period, 0.0))
    level = lambda x: "0" if x == 0 else "{vdd}" if x == 1 else "{%g*vdd}" % x
    text = " ".join("%.6gn %s" % (t * 1e9, level(x)) for t, x in points)
    return "%s %s 0 pwl(%s) r=%.6gn" % (name, node, text, delay * 1e9)


CLOCK_DELAY = 5e-9
# middle of the first rising clock edge
FIRST_EDGE = CLOCK_DELAY + EDGE / 2


def clock(running=True, delay=CLOCK_DELAY, held="0"):
    if not running:
        return "vclk_src clk_s 0 %s\nrclk clk_s clk 50" % held
    # the flip-flops and the latch switch inside the clock edges, which need two segments
    high = CLOCK_PERIOD / 2 - EDGE
    return ramp_train("vclk_src", "clk_s", delay, high, CLOCK_PERIOD, steps=2) + "\nrclk clk_s clk 50"


def reset(release=None):
    """rst_n low at power-up; high from release on (None keeps it low)."""
    if release is None:
        return "vrst_src rst_s 0 0\nrrst rst_s rst_n 1k"
    return "vrst_src rst_s 0 pwl(0 0 %g 0 %g {vdd})\nrrst rst_s rst_n 1k" % (release, release + EDGE)


def pulses(rate=10e6, width=20e-9, delay=200e-9):
    """Input pulse train; width counts from the middle of each edge."""
    if rate is None:
        return "vin_src in_s 0 0\nrin in_s in 50"
    return ramp_train("vin_src", "in_s", delay, width - EDGE, 1.0 / rate, steps=1) + "\nrin in_s in 50"


def spike_load():
    return "xspike_load spike_n spike vdd vss sg13g2_inv_1"


def neuron(name="xneuron", trim_word=DEFAULT_TRIM):
    """The neuron's instance, with its trim inputs."""
    trims = " ".join("trim%d" % bit for bit in range(TRIM_BITS))
    instance = "%s vdd vss iref vrest vtop vth clk in code0 code1 code2 %s rst_n spike lewleak_neuron" % (name, trims)
    return trim(trim_word) + "\n" + instance


def reset_switch_open():
    """The reset switch's gate held low from the bench, off mem_rst (spice.run's reset_open)."""
    return "vreset_gate_src reset_gate_s 0 0\nrreset_gate reset_gate_s xneuron.%s 1k" % RESET_GATE


def idle_neuron(units, ramp=None, segments=1, trim_word=DEFAULT_TRIM, clock_level="0"):
    """The neuron held in reset with no input and the clock stopped at clock_level, code n = units.

    In reset the logic holds mem_rst high, which would short the membrane to rest, so a bench of
    the idle neuron runs with spice.run's reset_open, which holds the switch open on its own gate.
    """
    return "\n".join([
        supplies(ramp, segments),
        threshold(),
        code(units),
        clock(running=False, held=clock_level),
        reset(release=None),
        pulses(rate=None),
        spike_load(),
        neuron(trim_word=trim_word),
    ])


def running_neuron(units, rate, above_rest=0.1, release=100e-9, input_delay=200e-9):
    """The neuron clocked and out of reset from release on, fed input pulses at rate (None for none)."""
    return "\n".join([
        supplies(),
        threshold(above_rest),
        code(units),
        clock(),
        reset(release=release),
        pulses(rate=rate, delay=input_delay),
        spike_load(),
        neuron(),
    ])


def stepped_rate_starts(seed, start, stop, low=5e6, high=12e6, dwell=1e-6):
    """Seeded input pulse starts whose rate steps to a new value, drawn from low..high, every dwell."""
    if not 0 < low <= high or not 0 <= start < stop or not dwell > 0:
        raise ValueError("need 0 < low <= high, 0 <= start < stop and a positive dwell")
    if 1.0 / high < 2 * EDGE + 20e-9:
        raise ValueError("pulses at %g Hz would overlap" % high)
    generator = random.Random(seed)
    starts = []
    moment = start
    segment_end = start
    rate = None
    while True:
        if moment >= segment_end:
            rate = generator.uniform(low, high)
            segment_end += dwell
        if moment >= stop:
            break
        starts.append(moment)
        moment += 1.0 / rate
    return starts


def pulse_list(starts, width=20e-9):
    """Input pulses at the given start times as one PWL source with EDGE-long edges, through 50 ohm.

    width counts from the middle of each edge, as in pulses().
    """
    if len(starts) == 0:
        raise ValueError("no pulses")
    high = width - EDGE
    points = ["0 0"]
    last = 0.0
    for begin in starts:
        if begin < last + EDGE or begin <= 0:
            raise ValueError("pulse at %g s overlaps the one before" % begin)
        for moment, level in ((begin, "0"), (begin + EDGE, "{vdd}"), (begin + EDGE + high, "{vdd}"),
                              (begin + 2 * EDGE + high, "0")):
            points.append("%.6gn %s" % (moment * 1e9, level))
        last = begin + 2 * EDGE + high
    lines = ["vin_src in_s 0 pwl(%s" % " ".join(points[:4])]
    for k in range(4, len(points), 4):
        lines.append("+ " + " ".join(points[k:k + 4]))
    lines[-1] += ")"
    return "\n".join(lines) + "\nrin in_s in 50"


def charge_centres(starts, width=20e-9):
    """Middle of each pulse of pulse_list, where the model places its charge."""
    return [begin + EDGE / 2 + width / 2 for begin in starts]

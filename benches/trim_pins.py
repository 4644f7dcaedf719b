"""trim_pins: the trim search that a tester runs on the pins, on the transistor neuron at code 1."""

import math

import numpy as np

from lewleak import measure, membrane, spice, stimulus

RELEASE = 100e-9

# tau_trim's aim wherever tau(1)/tau(8) lies above 8.3, as at tt
AIM = (membrane.TRIM_LOW + membrane.TRIM_HIGH) / 2

# ten pulses at 20 MHz lift the membrane about 98 mV, and then it decays with the input off
BURST = [200e-9 + 50e-9 * k for k in range(10)]

# vth starts above the burst and falls from RAMP_START, so the neuron fires where vth meets the
# decay. The fast ramp meets it near 75 mV at 3 us, the slow one near 22 mV at 14 us. The third
# ramp, with no burst, finds the trip point of the membrane at rest, from which both are counted.
RAMP_START = 1e-6
# vth above rest at the start and the end, the ramp's length and the run's
RAMPS = {
    "fast": (0.15, -0.01, 4e-6, 5e-6),
    "slow": (0.15, -0.01, 16e-6, 17e-6),
    "rest": (0.02, -0.02, 4e-6, 5e-6),
}


def threshold_ramp(high, low, span):
    start, end = stimulus.V_REST + high, stimulus.V_REST + low
    return "vth_src vth_s 0 pwl(0 %g %g %g %g %g)\nrth vth_s vth 1k" % (
        start, RAMP_START, start, RAMP_START + span, end)


def crossing(name, word):
    """vth above rest at the latch decision that fired the neuron on ramp name."""
    high, low, span, stop = RAMPS[name]
    run_name = "%s_trim%d" % (name, word)
    body = "\n".join([
        stimulus.supplies(),
        threshold_ramp(high, low, span),
        stimulus.code(1),
        stimulus.clock(),
        stimulus.reset(release=RELEASE),
        stimulus.pulses(rate=None) if name == "rest" else stimulus.pulse_list(BURST),
        stimulus.spike_load(),
        stimulus.neuron(trim_word=word),
    ]) + """
.control
set wr_singlescale
set wr_vecnames
save spike xneuron.vmem xneuron.mem_rst vth
{tran}
wrdata %s.dat v(spike) v(xneuron.vmem) v(xneuron.mem_rst) v(vth)
.endc
""" % run_name
    spice.run_clocked(run_name, body, stop)
    table = spice.read_table(spice.corner()["dir"] / (run_name + ".dat"))
    time, level = table["time"], spice.corner()["vdd"] / 2
    if measure.stray_events(time, table["v(xneuron.mem_rst)"], table["v(spike)"], level, stimulus.FIRST_EDGE,
                            stimulus.CLOCK_PERIOD):
        raise ValueError("spike or mem_rst rose out of the logic's sequence on the %s ramp" % name)
    spikes = measure.crossings(time, table["v(spike)"], level)
    if spikes.size == 0:
        raise ValueError("no spike on the %s ramp" % name)
    decided = measure.decision_edge(spikes[0], stimulus.FIRST_EDGE, stimulus.CLOCK_PERIOD)
    if name != "rest" and decided < RAMP_START:
        raise ValueError("spike before the %s ramp began" % name)
    return decided, float(np.interp(decided, time, table["v(vth)"])) - stimulus.V_REST


def main():
    word = stimulus.DEFAULT_TRIM
    _, zero = crossing("rest", word)
    fast_time, fast_level = crossing("fast", word)
    slow_time, slow_level = crossing("slow", word)
    tau = (slow_time - fast_time) / math.log((fast_level - zero) / (slow_level - zero))
    chosen = membrane.trim_pick(tau, word, AIM)
    spice.report(pin_tau_code1_us=tau * 1e6, pin_trim_code=chosen, rest_trip_mv=zero * 1e3,
                 fast_mv=fast_level * 1e3, fast_us=fast_time * 1e6, slow_mv=slow_level * 1e3,
                 slow_us=slow_time * 1e6)


if __name__ == "__main__":
    spice.bench("trim_pins", main)

"""trim_pins: the trim search that a tester runs on the pins, on the transistor neuron at code 1."""

import math

import numpy as np

from lewleak import characterise, measure, membrane, spice, stimulus

RELEASE = 100e-9

# tau_trim's aim wherever tau(1)/tau(8) lies above 8.3, as at tt
AIM = (membrane.TRIM_LOW + membrane.TRIM_HIGH) / 2

# ten pulses at 20 MHz lift the membrane about 98 mV, and then it decays with the input off
BURST = [200e-9 + 50e-9 * k for k in range(10)]

# vth starts above the burst and then falls, so the neuron fires where vth meets the decay. The
# fast ramp meets it near 75 mV at 2.8 us, the slow one near 40 mV at 7.9 us. The third ramp, with
# no burst, finds the trip point of the membrane at rest, from which both are counted.
# each ramp: its start, vth above rest at the start and the end, its length and the run's
RAMPS = {
    "rest": (0.3e-6, 0.01, -0.01, 2e-6, 2.5e-6),
    "fast": (1e-6, 0.15, -0.01, 4e-6, 4e-6),
    "slow": (1e-6, 0.15, -0.01, 10e-6, 9.5e-6),
}


def threshold_ramp(begin, high, low, span):
    start, end = stimulus.V_REST + high, stimulus.V_REST + low
    return "vth_src vth_s 0 pwl(0 %g %g %g %g %g)\nrth vth_s vth 1k" % (start, begin, start, begin + span, end)


def crossing(name, word):
    """vth above rest at the latch decision that fired the neuron on ramp name."""
    begin, high, low, span, stop = RAMPS[name]
    run_name = "%s_trim%d" % (name, word)
    body = "\n".join([
        stimulus.supplies(),
        threshold_ramp(begin, high, low, span),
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
    # the latch decides on a small overdrive, as in the model's trip run, so the same step control
    spice.run_clocked(run_name, body, stop, attempts=characterise.ATTEMPTS)
    table = spice.read_table(spice.corner()["dir"] / (run_name + ".dat"))
    time, level = table["time"], spice.corner()["vdd"] / 2
    if measure.stray_events(time, table["v(xneuron.mem_rst)"], table["v(spike)"], level, stimulus.FIRST_EDGE,
                            stimulus.CLOCK_PERIOD):
        raise ValueError("spike or mem_rst rose out of the logic's sequence on the %s ramp" % name)
    spikes = measure.crossings(time, table["v(spike)"], level)
    if spikes.size == 0:
        raise ValueError("no spike on the %s ramp" % name)
    decided = measure.decision_edge(spikes[0], stimulus.FIRST_EDGE, stimulus.CLOCK_PERIOD)
    if decided < begin:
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

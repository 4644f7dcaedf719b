"""pulse_train: the whole neuron under an input pulse train, threshold rest + 100 mV."""

import sys

from lewleak import measure, spice, stimulus

THRESHOLD = 0.1

# the specification's nominal figures for the law
C_MEM = 2e-12
G_UNIT = 250e-9
CHARGE = 20e-15

# at fast_hot the code-2 train's trapezoidal attempt stopped on a firing decision, and the gear
# repeat took it over its row's point count. A lightly damped rule (xmu 0.45) steps through that
# decision (design note "Step control of the code-2 pulse train")
CODE2_ATTEMPTS = ((1e-9, spice.CLOCKED_ATTEMPTS[0][1] + " xmu=0.45"),) + spice.CLOCKED_ATTEMPTS[1:]

# connected units, input rate, window, release of rst_n and step control of each case; every
# window holds at least 8 spikes
CASES = {
    "code2": (2, 10e6, 12.4e-6, 500e-9, CODE2_ATTEMPTS),
    # at 10 MHz code 8 would settle at 0.1 V and never fire, so the input runs at 20 MHz
    # (0.2 V asymptote) and each spike still steps vmem down by the full 100 mV that kicks vg;
    # rst_n rises 0.7 ns after the middle of a rising clock edge, inside the first
    # synchroniser flip-flop's setup and hold window
    "code8": (8, 20e6, 8.4e-6, 505.7e-9, spice.CLOCKED_ATTEMPTS),
}

# the input runs for five pulses at 10 MHz before rst_n is released, so that the membrane
# shows whether reset holds it at rest
INPUT_START = 50e-9


def main(case):
    units, rate, stop, release, attempts = CASES[case]
    vdd = spice.corner()["vdd"]
    body = stimulus.running_neuron(units, rate, above_rest=THRESHOLD, release=release,
                                   input_delay=INPUT_START) + """
.control
set wr_singlescale
set wr_vecnames
save spike xneuron.vmem xneuron.mem_rst vdd#branch
{tran}
wrdata train.dat v(spike) v(xneuron.vmem) v(xneuron.mem_rst) vdd#branch
.endc
"""
    run = spice.run_clocked("train", body, stop, attempts=attempts)
    table = spice.read_table(spice.corner()["dir"] / "train.dat")
    time = table["time"]
    in_reset = time < release
    reset_rise = (table["v(xneuron.vmem)"][in_reset] - stimulus.V_REST).max()
    # a rise of spike or mem_rst off a rising clock edge is a state jump of the logic's
    # flip-flops in a long step, not a decision (design note "Logic state jumps in clocked runs")
    released = time >= release
    stray = measure.stray_events(time[released], table["v(xneuron.mem_rst)"][released],
                                 table["v(spike)"][released], vdd / 2,
                                 stimulus.FIRST_EDGE, stimulus.CLOCK_PERIOD)
    energy = measure.window_charge(time, -table["vdd#branch"], [release], [time[-1]]) * vdd
    spikes = measure.crossings(time, table["v(spike)"], vdd / 2)
    resets = measure.pulse_widths(time, table["v(xneuron.mem_rst)"], vdd / 2)
    widths = measure.pulse_widths(time, table["v(spike)"], vdd / 2)
    complete = spikes[spikes < stop - 200e-9]
    missed = measure.missed_resets(time, table["v(xneuron.vmem)"], complete, stimulus.V_REST,
                                   window=180e-9, tolerance=0.1 * THRESHOLD)
    # a decision is taken in the clock-low half before the sampling edge, so vmem must have come
    # within 10 mV of the threshold in the two cycles before a spike
    early = measure.early_spikes(time, table["v(xneuron.vmem)"], spikes,
                                 stimulus.V_REST + THRESHOLD - 0.01, window=2 * stimulus.CLOCK_PERIOD)
    if len(spikes) < 2 or len(resets) == 0:
        spice.report(spikes=len(spikes), missed_resets=missed, early_spikes=early,
                     accepted_points=run.accepted_points)
        raise ValueError("fewer than two spikes: no interval to judge")
    interval = measure.mean_interval(spikes)
    law = measure.lif_interval(C_MEM, units * G_UNIT, CHARGE, rate, THRESHOLD, resets.mean())
    spice.report(
        spikes=len(spikes),
        missed_resets=missed,
        early_spikes=early,
        isi_us=interval * 1e6,
        law_error_pct=measure.law_error_pct(interval, law),
        law_isi_us=law * 1e6,
        dead_time_ns=resets.mean() * 1e9,
        step_limit_ns=run.step_limit * 1e9,
        spike_width_ns=widths.max() * 1e9,
        reset_rise_mv=reset_rise * 1e3,
        stray_events=stray,
        supply_energy_nj=energy * 1e9,
        window_us=(time[-1] - release) * 1e6,
        accepted_points=run.accepted_points,
    )


if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in CASES:
        sys.exit("usage: pulse_train.py %s" % "|".join(CASES))
    spice.bench("pulse_train", lambda: main(sys.argv[1]))

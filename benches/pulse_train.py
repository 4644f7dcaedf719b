"""pulse_train: the whole neuron at code 2, threshold rest + 100 mV, 10 MHz input pulses, 20 us."""

from lewleak import measure, spice, stimulus

STOP = 20e-6
UNITS = 2
THRESHOLD = 0.1

# the specification's nominal figures for the law
C_MEM = 2e-12
G_UNIT = 250e-9
CHARGE = 20e-15
RATE = 10e6


def main():
    vdd = spice.corner()["vdd"]
    body = stimulus.running_neuron(UNITS, RATE, above_rest=THRESHOLD) + """
.control
set wr_singlescale
set wr_vecnames
save spike xneuron.vmem xneuron.mem_rst
{tran}
wrdata train.dat v(spike) v(xneuron.vmem) v(xneuron.mem_rst)
.endc
"""
    step = spice.run_clocked("train", body, STOP)[1]
    table = spice.read_table(spice.corner()["dir"] / "train.dat")
    time = table["time"]
    spikes = measure.crossings(time, table["v(spike)"], vdd / 2)
    resets = measure.pulse_widths(time, table["v(xneuron.mem_rst)"], vdd / 2)
    widths = measure.pulse_widths(time, table["v(spike)"], vdd / 2)
    complete = spikes[spikes < STOP - 200e-9]
    missed = measure.missed_resets(time, table["v(xneuron.vmem)"], complete, stimulus.V_REST,
                                   window=180e-9, tolerance=0.1 * THRESHOLD)
    # a decision is taken in the clock-low half before the sampling edge, so vmem must have come
    # within 10 mV of the threshold in the two cycles before a spike
    early = measure.early_spikes(time, table["v(xneuron.vmem)"], spikes,
                                 stimulus.V_REST + THRESHOLD - 0.01, window=2 * stimulus.CLOCK_PERIOD)
    if len(spikes) < 2 or len(resets) == 0:
        spice.report(spikes=len(spikes), missed_resets=missed, early_spikes=early)
        raise ValueError("fewer than two spikes: no interval to judge")
    interval = measure.mean_interval(spikes)
    law = measure.lif_interval(C_MEM, UNITS * G_UNIT, CHARGE, RATE, THRESHOLD, resets.mean())
    spice.report(
        spikes=len(spikes),
        missed_resets=missed,
        early_spikes=early,
        isi_us=interval * 1e6,
        law_error_pct=measure.law_error_pct(interval, law),
        dead_time_ns=resets.mean() * 1e9,
        step_limit_ns=step * 1e9,
        spike_width_ns=widths.max() * 1e9,
    )


if __name__ == "__main__":
    spice.bench("pulse_train", main)

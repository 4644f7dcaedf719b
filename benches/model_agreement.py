"""model_agreement: spikes of the model against the transistor neuron on one irregular train."""

import numpy as np

from lewleak import characterise, measure, model, spice, stimulus

# code 8 at 50 mV under 6 to 10 MHz, where V-infinity lies 1.2 to 2 times above the threshold, so
# the leak sets each interval (about 1.3 us) and G scaled by 0.8 or 1.25 moves the model's count
# by 18 %. Leak-limited intervals are longer than 1.3 tau, so 14 us are needed for 11 spikes.
UNITS = 8
THRESHOLD = 0.05
SEED = 1
LOW_RATE = 6e6
HIGH_RATE = 10e6
START = 200e-9
STOP = 14e-6
# spikes this close to the end may be registered in one record and not the other
TAIL = 100e-9
SCALES = (0.8, 1.25)


def pulse_starts():
    return stimulus.stepped_rate_starts(SEED, START, STOP - 300e-9, LOW_RATE, HIGH_RATE)


def model_spikes(found, starts, scale=1.0):
    return model.run(model.scaled(found, scale), stimulus.charge_centres(starts), THRESHOLD, STOP - TAIL,
                     release=characterise.RELEASE)


def main():
    found, trip_run = characterise.parameters(UNITS, THRESHOLD)
    starts = pulse_starts()

    # transistors
    body = "\n".join([
        stimulus.supplies(),
        stimulus.threshold(THRESHOLD),
        stimulus.code(UNITS),
        stimulus.clock(),
        stimulus.reset(release=characterise.RELEASE),
        stimulus.pulse_list(starts),
        stimulus.spike_load(),
        stimulus.neuron(trim_word=characterise.TRIM),
    ]) + """
.control
set wr_singlescale
set wr_vecnames
save spike xneuron.vmem xneuron.mem_rst
{tran}
wrdata agreement.dat v(spike) v(xneuron.vmem) v(xneuron.mem_rst)
.endc
"""
    run = spice.run_clocked("agreement", body, STOP, attempts=characterise.ATTEMPTS)
    table = spice.read_table(spice.corner()["dir"] / "agreement.dat")
    level = spice.corner()["vdd"] / 2
    measured = measure.crossings(table["time"], table["v(spike)"], level)
    measured = measured[measured < STOP - TAIL]
    stray = measure.stray_events(table["time"], table["v(xneuron.mem_rst)"], table["v(spike)"], level,
                                 stimulus.FIRST_EDGE, stimulus.CLOCK_PERIOD)

    # model, and its count with the leak scaled
    modelled = model_spikes(found, starts)
    scaled = {scale: model_spikes(found, starts, scale).size for scale in SCALES}

    if measured.size == 0:
        raise ValueError("the transistor neuron did not fire")
    offsets = measure.spike_offsets(measured, modelled, stimulus.CLOCK_PERIOD)
    spice.report(
        count_error_pct=100.0 * abs(modelled.size / measured.size - 1),
        spikes=measured.size,
        model_spikes=modelled.size,
        median_offset_cycles=float(np.median(offsets)),
        worst_offset_cycles=float(np.max(offsets)),
        model_spikes_g080=scaled[0.8],
        model_spikes_g125=scaled[1.25],
        leak_sensitivity_pct=100.0 * min(abs(count / modelled.size - 1) for count in scaled.values()),
        stray_events=stray,
        pulses=len(starts),
        accepted_points=run.accepted_points,
        trip_points=trip_run.accepted_points,
        **characterise.figures(found),
    )
    with open(spice.corner()["dir"] / "agreement_spikes.txt", "w") as out:
        out.write("transistors (us): %s\n" % " ".join("%.4f" % (t * 1e6) for t in measured))
        out.write("model (us): %s\n" % " ".join("%.4f" % (t * 1e6) for t in modelled))


if __name__ == "__main__":
    spice.bench("model_agreement", main)

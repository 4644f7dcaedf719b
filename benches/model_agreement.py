"""model_agreement: spike count of the model against the transistor neuron on one irregular train."""

from lewleak import characterise, measure, model, spice, stimulus

SEED = 2
START = 200e-9
STOP = 7e-6
# spikes this close to the end may be registered in one record and not the other
TAIL = 100e-9


def main():
    units, threshold = characterise.UNITS, characterise.THRESHOLD
    found, trip_run = characterise.parameters(units, threshold)
    starts = stimulus.stepped_rate_starts(SEED, START, STOP - 300e-9)

    # transistors
    body = "\n".join([
        stimulus.supplies(),
        stimulus.threshold(threshold),
        stimulus.code(units),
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

    # model
    modelled = model.run(found, stimulus.charge_centres(starts), threshold, STOP - TAIL,
                         release=characterise.RELEASE)

    if measured.size == 0:
        raise ValueError("the transistor neuron did not fire")
    spice.report(
        count_error_pct=100.0 * abs(modelled.size / measured.size - 1),
        spikes=measured.size,
        model_spikes=modelled.size,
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

"""model_variants: the project's model with the neuron's own parameters, one parameter changed at a time.

Case code8 is pulse_train's code-8 train, case agreement is model_agreement's irregular train.
"""

import sys

import numpy as np

import model_agreement
from lewleak import characterise, measure, membrane, model, spice, stimulus
from pulse_train import CASES, CHARGE, C_MEM, G_UNIT, INPUT_START, THRESHOLD


def code8():
    units, rate, stop, release = CASES["code8"]

    # the trip ramp pulls vmem through 20 kohm, which the code-8 leak drops by 4 mV at 100 mV, so
    # the trip point and dead time are taken at code 2
    above, conductance, offset = characterise.leak(units)
    trip, dead, _ = characterise.comparator_and_reset(2, THRESHOLD)
    found = model.check(model.Parameters(
        capacitance=membrane.capacitance(units, "model_cmem", trim_word=characterise.TRIM),
        above_rest=above, conductance=conductance, offset_current=offset,
        charge=characterise.charge(units, THRESHOLD / 2), threshold_offset=trip, dead_time=dead))

    period = 1.0 / rate
    centres = stimulus.charge_centres(np.arange(INPUT_START, stop - period, period))
    law = measure.lif_interval(C_MEM, units * G_UNIT, CHARGE, rate, THRESHOLD, found.dead_time)
    flat = np.full(len(found.above_rest), units * G_UNIT)
    variants = {
        "as_characterised": {},
        "nominal_capacitance": {"capacitance": C_MEM},
        "nominal_charge": {"charge": CHARGE},
        "no_trip_offset": {"threshold_offset": 0.0},
        "flat_conductance": {"conductance": flat},
        "no_offset_current": {"offset_current": 0.0},
        "all_nominal": {"capacitance": C_MEM, "charge": CHARGE, "threshold_offset": 0.0,
                        "conductance": flat, "offset_current": 0.0},
    }
    # the membrane scaled about its own value, to find where a 17th pulse is needed
    for percent in range(1, 6):
        variants["capacitance_plus_%d_pct" % percent] = {"capacitance": found.capacitance * (1 + percent / 100)}

    figures = dict(characterise.figures(found), law_isi_us=law * 1e6)
    for name, change in variants.items():
        spikes = np.asarray(model.run(found._replace(**change), centres, THRESHOLD, stop, release=release))
        isi = measure.mean_interval(spikes)
        figures[name + "_isi_us"] = isi * 1e6
        figures[name + "_law_error_pct"] = measure.law_error_pct(isi, law)
    spice.report(**figures)


def agreement():
    found, _ = characterise.parameters(model_agreement.UNITS, model_agreement.THRESHOLD)
    starts = model_agreement.pulse_starts()
    variants = {
        "as_characterised": {},
        "no_offset_current": {"offset_current": 0.0},
        "offset_current_reversed": {"offset_current": -found.offset_current},
        "capacitance_plus_3_pct": {"capacitance": found.capacitance * 1.03},
        "conductance_plus_5_pct": {"conductance": np.asarray(found.conductance) * 1.05},
        "charge_minus_3_pct": {"charge": found.charge * 0.97},
        "trip_plus_1_mv": {"threshold_offset": found.threshold_offset + 1e-3},
    }
    figures = characterise.figures(found)
    with open(spice.corner()["dir"] / "variant_spikes.txt", "w") as out:
        for name, change in variants.items():
            spikes = model_agreement.model_spikes(found._replace(**change), starts)
            figures[name + "_spikes"] = spikes.size
            figures[name + "_first_us"] = spikes[0] * 1e6
            out.write("%s (us): %s\n" % (name, " ".join("%.4f" % (t * 1e6) for t in spikes)))
    spice.report(**figures)


if __name__ == "__main__":
    case = sys.argv[1] if len(sys.argv) == 2 else None
    if case not in ("code8", "agreement"):
        sys.exit("usage: model_variants.py code8|agreement")
    spice.bench("model_variants", code8 if case == "code8" else agreement)

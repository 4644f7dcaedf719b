"""tau_drift: time constant from -40 to 125 C at the corner's process and supply, codes 1 and 8."""

import sys

from lewleak import measure, membrane, spice, stimulus


def main():
    word = stimulus.DEFAULT_TRIM
    # the largest membrane, where the trim's switches add most
    if sys.argv[1:] == ["top_trim"]:
        word = membrane.TOP_TRIM
    elif sys.argv[1:]:
        raise ValueError("unknown arguments %s" % " ".join(sys.argv[1:]))
    worst = 0.0
    figures = {}
    for units in (1, 8):
        taus = {temp: membrane.decay(units, temp, word)[0] for temp in membrane.DRIFT_TEMPERATURES}
        worst = max(worst, measure.drift(taus))
        for temp, tau in taus.items():
            figures["tau_code%d_%s_us" % (units, ("m%d" % -temp) if temp < 0 else temp)] = tau * 1e6
    spice.report(drift_pct=100 * worst, **figures)


if __name__ == "__main__":
    spice.bench("tau_drift", main)

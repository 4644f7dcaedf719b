"""Firing rate and interval curves of the behavioural model, from a saved parameter set."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from lewleak import model

CODES = (1, 2, 4, 8)
INPUT_RATES = np.linspace(1e6, 20e6, 39)
THRESHOLDS = np.linspace(0.01, 0.1, 19)


def rate_figure(parameters, units, about):
    figure, axes = plt.subplots(figsize=(5.5, 3.6))
    for code in CODES:
        neuron = model.scaled(parameters, code / units)
        rates = [model.rate(neuron, rate, 0.1) for rate in INPUT_RATES]
        axes.plot(INPUT_RATES / 1e6, np.asarray(rates) / 1e3, marker=".", lw=1, label="code %d" % code)
    axes.set_xlabel("input pulse rate (MHz)")
    axes.set_ylabel("firing rate (kHz)")
    axes.set_title("firing rate, threshold rest + 100 mV\n%s" % about, fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    return figure


def threshold_figure(parameters, units, about, code=2, input_rate=10e6):
    neuron = model.scaled(parameters, code / units)
    intervals = []
    for threshold in THRESHOLDS:
        firing = model.rate(neuron, input_rate, threshold)
        intervals.append(1.0 / firing if firing > 0 else np.nan)
    figure, axes = plt.subplots(figsize=(5.5, 3.6))
    axes.plot(THRESHOLDS * 1e3, np.asarray(intervals) * 1e6, marker=".", lw=1)
    axes.set_xlabel("threshold above rest (mV)")
    axes.set_ylabel("interval (us)")
    axes.set_title("interval at code %d, %g MHz input\n%s" % (code, input_rate / 1e6, about), fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    return figure


def main(source, folder):
    parameters, about = model.load(source)
    words = about.split("code ")
    if len(words) != 2 or not words[1].isdigit():
        raise ValueError("parameter file does not name its code: %r" % about)
    units = int(words[1])
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    label = "model with parameters from %s" % about
    rate_figure(parameters, units, label).savefig(folder / "model_rate.png", dpi=80)
    threshold_figure(parameters, units, label).savefig(folder / "model_threshold.png", dpi=80)
    print("wrote %s and %s" % (folder / "model_rate.png", folder / "model_threshold.png"))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python3 -m lewleak.curves PARAMS.json FOLDER")
    main(sys.argv[1], sys.argv[2])

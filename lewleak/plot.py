"""Plot of the neuron's pulse-train run: membrane, reset and spike against time."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from lewleak.spice import read_table


def neuron_waveform(table, title):
    time = table["time"] * 1e6
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 4), height_ratios=(3, 1))
    top.plot(time, table["v(xneuron.vmem)"] * 1e3, lw=0.8)
    top.set_ylabel("vmem (mV)")
    top.set_title(title)
    top.grid(alpha=0.3)
    bottom.plot(time, table["v(spike)"], lw=0.8, label="spike")
    bottom.plot(time, table["v(xneuron.mem_rst)"], lw=0.8, label="mem_rst", alpha=0.6)
    bottom.set_ylabel("V")
    bottom.set_xlabel("time (us)")
    bottom.legend(loc="upper right", fontsize=7)
    figure.tight_layout()
    return figure


def main(source, target, title="pulse_train at tt, code 2, threshold rest + 100 mV"):
    table = read_table(source)
    target = Path(target)
    target.parent.mkdir(parents=True, exist_ok=True)
    neuron_waveform(table, title).savefig(target, dpi=90)
    print("wrote %s" % target)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python3 -m lewleak.plot TRAIN.dat OUT.png")
    main(sys.argv[1], sys.argv[2])

"""Plots and tables of the datasheet, read from the run folder of a signoff run."""

import argparse
import csv
import re
import sys
from pathlib import Path

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from lewleak import measure, membrane, plot
from lewleak.spice import SimulationError, read_table

CORNERS = ("tt", "slow_cold", "fast_hot")
COLOURS = {"tt": "tab:blue", "slow_cold": "tab:purple", "fast_hot": "tab:red"}
DPI = 90


class RunError(RuntimeError):
    pass


def printed(text):
    """Every 'name = number' line of a log, as a mapping of name to the list of its values."""
    values = {}
    for name, number in re.findall(r"^([A-Za-z_]\w*)[ \t]*=[ \t]*(\S+)[ \t]*$", text, re.M):
        values.setdefault(name, []).append(number)
    return values


class Run:
    """A run folder of signoff: spec/BENCH/CORNER with each run's files, and spec/values.csv."""

    def __init__(self, folder, label=None, bench_labels=None):
        self.folder = Path(folder)
        self.spec = self.folder / "spec"
        self.label = label or str(folder)
        self.bench_labels = dict(bench_labels or {})
        if not self.spec.is_dir():
            raise RunError("%s holds no spec folder" % self.folder)

    def path(self, bench, corner, name=None):
        where = self.spec / bench / corner
        if not where.is_dir():
            raise RunError("%s has no run of %s at %s" % (self.folder, bench, corner))
        if name is None:
            return where
        if not (where / name).is_file():
            raise RunError("%s/%s lacks %s" % (bench, corner, name))
        return where / name

    def log(self, bench, corner):
        where = self.path(bench, corner)
        for name in ("command.log", "run.log"):
            if (where / name).is_file():
                return (where / name).read_text()
        raise RunError("%s/%s has no log" % (bench, corner))

    def label_of(self, bench, corner=None):
        """The run that a bench's folder, or one corner's, was taken from."""
        if corner and "%s/%s" % (bench, corner) in self.bench_labels:
            return self.bench_labels["%s/%s" % (bench, corner)]
        return self.bench_labels.get(bench, self.label)

    def source(self):
        """The runs that the figures come from, in words."""
        if not self.bench_labels:
            return self.label
        groups = {}
        for bench, label in sorted(self.bench_labels.items()):
            groups.setdefault(label, []).append(bench)
        others = ["%s from %s" % (", ".join(benches), label) for label, benches in groups.items()]
        return "%s, except %s" % (self.label, "; ".join(others))

    def figure(self, bench, corner, name):
        found = printed(self.log(bench, corner)).get(name, [])
        if len(found) != 1:
            raise RunError("%s at %s printed %d values of %s" % (bench, corner, len(found), name))
        try:
            number = float(found[0])
        except ValueError:
            raise RunError("%s at %s printed %s = %r" % (bench, corner, name, found[0]))
        if not np.isfinite(number):
            raise RunError("%s at %s printed %s = %s" % (bench, corner, name, found[0]))
        return number

    def samples(self, bench):
        found = sorted(p.name for p in (self.spec / bench).glob("tt_sample_*") if p.is_dir())
        if not found:
            raise RunError("%s has no mismatch samples of %s" % (self.folder, bench))
        return found

    def table(self, bench, corner, name):
        try:
            return read_table(self.path(bench, corner, name))
        except (SimulationError, ValueError) as error:
            raise RunError("%s/%s/%s: %s" % (bench, corner, name, error))

    def view(self, bench):
        """Which view of the core a bench simulated, from the cell netlist of its first run."""
        folder = self.spec / bench
        runs = sorted(p for p in folder.iterdir() if p.is_dir()) if folder.is_dir() else []
        if not runs:
            raise RunError("%s has no run of %s" % (self.folder, bench))
        cells = runs[0] / "cells.spice"
        if not cells.is_file():
            raise RunError("%s lacks cells.spice" % runs[0])
        text = cells.read_text()
        if re.search(r"^\* lewleak_core, extracted", text, re.M):
            return "core extracted"
        if re.search(r"^\.subckt lewleak_core\b", text, re.M | re.I):
            return "core schematic"
        return "schematic"

    def rows(self, name):
        """Every (value, where) of a row in spec/values.csv."""
        table = self.spec / "values.csv"
        if not table.is_file():
            raise RunError("%s lacks spec/values.csv" % self.folder)
        with open(table, newline="") as handle:
            found = [line for line in csv.DictReader(handle) if line.get("row") == name]
        if not found:
            raise RunError("values.csv holds no value of row %s" % name)
        try:
            return [(float(line["value"]), line["where"]) for line in found]
        except (KeyError, TypeError, ValueError):
            raise RunError("values.csv: a value of row %s is not a number" % name)

    def row(self, name):
        """The one value of a row, such as a mismatch statistic, with where it was taken."""
        found = self.rows(name)
        if len(found) != 1:
            raise RunError("values.csv holds %d values of row %s" % (len(found), name))
        return found[0]

    def worst(self, name):
        """The largest value of a row over its runs, with where it was taken."""
        return max(self.rows(name), key=lambda item: item[0])


# plots

def _figure(size=(6, 4)):
    figure, axes = plt.subplots(figsize=size)
    axes.grid(alpha=0.3)
    return figure, axes


def _legend_below(axes):
    axes.legend(fontsize=7, ncol=3, loc="upper center", bbox_to_anchor=(0.5, -0.2))


def _save(figure, target):
    target.parent.mkdir(parents=True, exist_ok=True)
    figure.tight_layout()
    figure.savefig(target, dpi=DPI)
    plt.close(figure)
    print("wrote %s" % target)


def tau_codes_plot(run, target):
    figure, axes = _figure()
    units = np.arange(1, 9)
    for corner in CORNERS:
        taus = [run.figure("tau_codes", corner, "tau_code%d_us" % n) for n in units]
        axes.plot(units, taus, "o-", color=COLOURS[corner], label=corner, ms=4)
    axes.plot(units, 8 / units, "k--", lw=0.8, label="8 us / n")
    axes.set_yscale("log")
    axes.set_yticks([1, 2, 4, 8])
    axes.set_yticklabels(["1", "2", "4", "8"])
    axes.set_xlabel("connected units n")
    axes.set_ylabel("tau (us)")
    axes.set_title("tau_codes (%s), %s" % (run.view("tau_codes"), run.label_of("tau_codes")), fontsize=9)
    axes.legend(fontsize=8)
    _save(figure, target)


def tau_drift_plot(run, target):
    figure, axes = _figure()
    temps = np.array(membrane.DRIFT_TEMPERATURES)
    name = lambda temp: "m%d" % -temp if temp < 0 else "%d" % temp
    for corner in CORNERS:
        for units, style in ((1, "o-"), (8, "s--")):
            taus = np.array([run.figure("tau_drift", corner, "tau_code%d_%s_us" % (units, name(temp)))
                             for temp in temps])
            reference = taus[list(temps).index(27)]
            axes.plot(temps, 100 * (taus / reference - 1), style, color=COLOURS[corner], ms=4,
                      label="%s, code %d" % (corner, units))
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("tau(T) / tau(27 C) - 1 (%)")
    axes.set_title("tau_drift (%s), %s" % (run.view("tau_drift"), run.label_of("tau_drift")), fontsize=9)
    _legend_below(axes)
    _save(figure, target)


def leak_plot(run, target):
    figure, axes = _figure()
    for corner in CORNERS:
        for units, style in ((1, "-"), (8, "--")):
            table = run.table("leak_dc", corner, "leak%d.dat" % units)
            try:
                forced, current = table["v-sweep"], table["ileak"]
                v_rest = table["v(vrest)"][0]
            except KeyError as missing:
                raise RunError("leak_dc/%s/leak%d.dat lacks %s" % (corner, units, missing))
            i_rest = np.interp(v_rest, forced, current)
            above, g = measure.conductance_curve(forced, current, v_rest, i_rest)
            _, g_lock = measure.conductance_spread(forced, current, v_rest, i_rest)
            axes.plot(1e3 * above, g / g_lock, style, color=COLOURS[corner],
                      label="%s, code %d" % (corner, units))
    axes.axvline(50, color="k", lw=0.6, ls=":")
    axes.set_xlabel("vmem above rest (mV)")
    axes.set_ylabel("G / G(50 mV)")
    axes.set_title("leak_dc (%s), %s" % (run.view("leak_dc"), run.label_of("leak_dc")), fontsize=9)
    _legend_below(axes)
    _save(figure, target)


def pulse_train_plot(run, target):
    table = run.table("pulse_train", "tt", "train.dat")
    try:
        figure = plot.neuron_waveform(table, "pulse_train at tt, code 2 (%s), %s"
                                      % (run.view("pulse_train"), run.label_of("pulse_train", "tt")))
    except KeyError as missing:
        raise RunError("pulse_train/tt/train.dat lacks %s" % missing)
    figure.axes[0].title.set_fontsize(9)
    figure.savefig(target, dpi=DPI)
    plt.close(figure)
    print("wrote %s" % target)


# tables

def number(value):
    """Three significant digits, without an exponent."""
    if value == 0:
        return "0"
    digits = max(0, 2 - int(np.floor(np.log10(abs(value)))))
    return "%.*f" % (digits, round(value, digits))


# parameter, conditions, bench, figure, unit, scale, corners
CHARACTERISTICS = (
    ("Time constant, code 1", "default trim, decay from rest + 100 mV, no input", "tau_codes", "tau_code1_us", "us", 1, CORNERS),
    ("Time constant, code 8", "as above", "tau_codes", "tau_code8_us", "us", 1, CORNERS),
    ("Code error", "default trim, worst \\|τ(n) n / τ(1) − 1\\|, n = 2 to 8", "tau_codes", "code_error_pct", "%", 1, CORNERS),
    ("Trim code", "chosen at 27 °C for τ(1) between 8.0 and 8.3 us", "tau_trim", "trim_code", "", 1, CORNERS),
    ("Time constant after trim, code 1", "at the corner's temperature", "tau_trim", "tau_code1_us", "us", 1, CORNERS),
    ("Time constant after trim, code 8", "as above", "tau_trim", "tau_code8_us", "us", 1, CORNERS),
    ("Code error after trim", "worst \\|τ(n) n / τ(1) − 1\\|, n = 2 to 8", "tau_trim", "code_error_pct", "%", 1, CORNERS),
    ("Trim current from vmem", "vmem 100 mV above rest, worst of trim 0, default and 63", "tau_trim", "trim_leak_pa", "pA", 1, CORNERS),
    ("Time-constant drift", "−40 to 125 °C against 27 °C, codes 1 and 8", "tau_drift", "drift_pct", "%", 1, CORNERS),
    ("Time-constant drift at trim 63", "as above, at fast_hot, where the trim leaks most", "tau_drift_top_trim", "drift_pct", "%", 1,
     ("fast_hot",)),
    ("Membrane capacitance", "code 1, 10 kHz", "tau_codes", "cmem_pf", "pF", 1, CORNERS),
    ("Rest offset", "vmem against vrest at the idle operating point, worst code", "tau_codes", "rest_offset_mv", "mV", 1, CORNERS),
    ("Servo lock error", "M against mid, code 1", "tau_codes", "lock_error_mv", "mV", 1, CORNERS),
    ("Leak conductance, code 1", "at 50 mV above rest", "leak_dc", "g_code1_ns", "nS", 1, CORNERS),
    ("Leak conductance, code 8", "at 50 mV above rest", "leak_dc", "g_code8_ns", "nS", 1, CORNERS),
    ("Conductance spread", "1 to 100 mV above rest, codes 1 and 8", "leak_dc", "spread_pct", "%", 1, CORNERS),
    ("Inter-spike interval", "code 2, 10 MHz input, threshold rest + 100 mV", "pulse_train", "isi_us", "us", 1, CORNERS),
    ("Interval against the LIF law", "as above, nominal 2 pF, 500 nS, 20 fC", "pulse_train", "law_error_pct", "%", 1, CORNERS),
    ("Reset and refractory time", "mem_rst high", "pulse_train", "dead_time_ns", "ns", 1, CORNERS),
    ("Interval against the LIF law, code 8", "20 MHz input, threshold rest + 100 mV", "pulse_train_code8", "law_error_pct", "%", 1, ("tt",)),
    ("Preamp gain", "inputs near 0.25 V", "comparator_decide", "preamp_gain", "", 1, CORNERS),
    ("Decision time", "1 mV overdrive, held until the preamp has settled", "comparator_decide", "decide_ns", "ns", 1, CORNERS),
    ("Preamp input noise (estimate)", "1 kHz to 1 GHz, inputs at rest + 100 mV, latch in reset", "noise_comparator", "noise_uv", "uV rms", 1, CORNERS),
    ("Preamp input noise density (estimate)", "1 MHz", "noise_comparator", "density_1mhz_nv", "nV/√Hz", 1, CORNERS),
    ("Membrane noise at rest, code 1 (estimate)", "100 Hz to 1 GHz, leak, input stage and reset switch at rest", "noise_membrane", "noise_code1_uv", "uV rms", 1, CORNERS),
    ("Membrane noise at rest, code 8 (estimate)", "as above", "noise_membrane", "noise_code8_uv", "uV rms", 1, CORNERS),
    ("kT/C of the membrane", "at the corner's temperature", "noise_membrane", "ktc_uv", "uV rms", 1, CORNERS),
    ("Servo phase margin", "worse of codes 1 and 8", "servo_loop", "phase_margin_deg", "°", 1, CORNERS),
    ("Servo crossover", "lower of codes 1 and 8", "servo_loop", "crossover_khz", "kHz", 1, CORNERS),
    ("Servo DC loop gain", "lower of codes 1 and 8", "servo_loop", "dc_gain_db", "dB", 1, CORNERS),
    ("Servo start-up", "from vg = 0 until M stays within 1 mV of lock, code 1", "servo_startup", "settle_us", "us", 1, CORNERS),
    ("Servo gate voltage", "after start-up, code 1", "servo_startup", "vg_v", "V", 1, CORNERS),
    ("Static power", "clock running, no input, code 2", "static_power", "power_uw", "uW", 1, CORNERS),
    ("Static power of the control logic", "as above", "static_power", "logic_uw", "uW", 1, CORNERS),
    ("Static power of the preamp", "as above", "static_power", "preamp_uw", "uW", 1, CORNERS),
    ("Static power of the latch", "as above", "static_power", "latch_uw", "uW", 1, CORNERS),
    ("Model spike count against the transistors", "same seeded irregular pulse train", "model_agreement",
     "count_error_pct", "%", 1, CORNERS),
    ("Model spike time, median offset", "from the model's nearest spike, in clock cycles", "model_agreement",
     "median_offset_cycles", "", 1, CORNERS),
    ("Model spike time, worst offset", "as above", "model_agreement", "worst_offset_cycles", "", 1, CORNERS),
    ("Mirror output error", "worst output over the pin swing", "mirror_dc", "error_pct", "%", 1, CORNERS),
    ("Mirror bias overhead", "beyond the 1 uA reference", "mirror_dc", "overhead_ua", "uA", 1, CORNERS),
    ("Input charge", "one 20 ns pulse", "input_charge", "q_fc", "fC", 1, CORNERS),
    ("Input stage output resistance", "vmem 0.2 to 0.3 V", "input_charge", "rout_mohm", "GΩ", 1e-3, CORNERS),
    ("Input injection", "beyond the current pulse", "input_charge", "injection_fc", "fC", 1, CORNERS),
    ("Reset switch on-resistance", "vmem 0.2 to 0.3 V", "reset_switch", "ron_kohm", "kΩ", 1, CORNERS),
    ("Reset switch leakage", "100 mV across", "reset_switch", "leak_pa", "pA", 1, CORNERS),
)

# benches whose figure compares the behavioural model with the transistors
MODEL_BENCHES = ("model_agreement",)

# the reference designs' own figures, as they give them: energy per spike (pJ), static power (uW)
REFERENCES = (
    ("Design and Implementation of a Low-Power Mixed-Signal Spiking Neuron, section 4.5",
     "10.12", "26.12", "65 nm CMOS, 10 MHz input"),
    ("A Hybrid Leaky Integrate-and-Fire Neuron with Tunable Reset Behavior in 7 nm FinFET "
     "Technology, section 5.5 (hybrid neuron, V_bleed 0.22 V)",
     "0.877 (876.82 aJ)", "0.0063 (6.30 nW)", "predictive 7 nm FinFET models, 0.30 V, 100 nA"),
)


def list_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: %s" % " ".join(str(w) for w in widths))
    lines.append("")
    for row in [header] + rows:
        lines.append("   * - %s" % row[0])
        lines.extend("     - %s" % cell for cell in row[1:])
    return lines


def characteristics(run, leave_out=()):
    rows = []
    for parameter, conditions, bench, name, unit, scale, corners in CHARACTERISTICS:
        if bench in leave_out:
            continue
        values = {corner: scale * run.figure(bench, corner, name) for corner in corners}
        if len(corners) == len(CORNERS):
            low, high = min(values.values()), max(values.values())
            cells = [number(low), number(values["tt"]), number(high)]
        elif "tt" in values:
            cells = ["", number(values["tt"]), ""]
        else:
            # a row of one extreme corner only, which its conditions name
            cells = ["", "", number(max(values.values()))]
        view = run.view(bench)
        if bench in MODEL_BENCHES:
            view = "model against %s" % view
        rows.append([parameter, conditions] + cells + [unit, view, bench])
    return rows


def energy(run):
    """Dynamic energy per spike at tt (J), with the static power (W) taken from static_power."""
    # supply_energy_nj is drawn from vdd alone, so the static part is vdd's own power (supply_uw),
    # not power_uw, which also counts what the clock source pushes into the clock pin
    window = run.figure("pulse_train", "tt", "window_us") * 1e-6
    static = run.figure("static_power", "tt", "supply_uw") * 1e-6
    spikes = run.figure("pulse_train", "tt", "spikes")
    drawn = run.figure("pulse_train", "tt", "supply_energy_nj") * 1e-9
    try:
        return measure.energy_per_spike(drawn, static, window, spikes)
    except ValueError as error:
        raise RunError("energy per spike: %s" % error)


def mismatch(run):
    samples = run.samples("tau_trim")
    taus = [run.figure("tau_trim", sample, "untrimmed_tau_code1_us") for sample in samples]
    offset, offset_where = run.row("comparator_offset_sigma")
    spread, spread_where = run.row("tau_code1_mismatch")
    worst, worst_where = run.worst("tau_code_error_mismatch")
    trimmed = {name: [value for value, _ in run.rows(name)]
               for name in ("trim_tau_code1_mismatch", "trim_tau_code8_mismatch")}
    view = run.view("tau_trim")
    span = lambda values: "%s to %s" % (number(min(values)), number(max(values)))
    return [
        ["Comparator offset σ", offset_where, number(offset), "mV", run.view("comparator_offset"), "comparator_offset"],
        ["Time constant, code 1, untrimmed, mean", "tt, mean of %d samples" % len(taus), number(np.mean(taus)), "us",
         view, "tau_trim"],
        ["Time constant, code 1, untrimmed, σ/mean", spread_where, number(100 * spread), "%", view, "tau_trim"],
        ["Time constant, code 1, after trim", "tt, every sample", span(trimmed["trim_tau_code1_mismatch"]), "us",
         view, "tau_trim"],
        ["Time constant, code 8, after trim", "tt, every sample", span(trimmed["trim_tau_code8_mismatch"]), "us",
         view, "tau_trim"],
        ["Code error after trim, worst sample", worst_where, number(worst), "%", view, "tau_trim"],
    ]


def comparison(run):
    per_spike = energy(run)
    power = run.figure("static_power", "tt", "power_uw")
    rows = [["Lewleak, tt (this run)", number(per_spike * 1e12), number(power),
             "IHP SG13G2 sg13_lv, 1.2 V, code 2, 10 MHz input"]]
    rows += [list(reference) for reference in REFERENCES]
    return rows


def document(run, source, leave_out=()):
    lines = [
        ".. Generated by lewleak/datasheet.py from the run folder %s; regenerate with make datasheet." % source,
        "",
        "Electrical characteristics",
        "--------------------------",
        "",
        "From %s. Min and Max are the extremes over the corners tt, slow_cold and fast_hot, Typ is tt."
        % run.source(),
        "",
    ]
    if leave_out:
        lines += ["The rows of %s are left out, because this run has no such bench." % ", ".join(leave_out), ""]
    lines += list_table(["Parameter", "Conditions", "Min", "Typ", "Max", "Unit", "View", "Bench"],
                        characteristics(run, leave_out), widths=[22, 26, 7, 7, 7, 7, 10, 12])
    lines += ["", "Mismatch", "--------", "",
              "From %s, fixed-seed samples at tt." % run.label_of("tau_trim"), ""]
    lines += list_table(["Parameter", "Where", "Value", "Unit", "View", "Bench"], mismatch(run))
    sources = sorted({run.label_of("pulse_train", "tt"), run.label_of("static_power", "tt")})
    spikes = run.figure("pulse_train", "tt", "spikes")
    total = run.figure("pulse_train", "tt", "supply_energy_nj") * 1e-9 / spikes
    static = total - energy(run)
    lines += ["", "Energy", "------", "",
              "Lewleak's energy per spike is the supply energy of the pulse_train window at tt less the "
              "static_power run's supply power over the same window, divided by the window's spikes, "
              "from %s. It counts the input stage, comparator, logic and reset activity of the firing "
              "neuron. The same window draws %s pJ from vdd per spike in all, of which %s pJ is the "
              "static draw, so at this firing rate the bias currents of the mirror, input stage, servo and "
              "preamp, and the 50 MHz clock, set the neuron's energy. The static power includes the clock "
              "pin's share. The reference designs' figures are their own, from simulation on other "
              "processes and at other supplies, so the comparison places Lewleak only by order of "
              "magnitude." % (" and ".join(sources), number(total * 1e12), number(static * 1e12)), ""]
    lines += list_table(["Design", "Energy per spike (pJ)", "Static power (uW)", "Devices and conditions"],
                        comparison(run))
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lewleak.datasheet")
    parser.add_argument("run", help="run folder of signoff run signoff/lewleak.toml")
    parser.add_argument("--label", help="how plots and tables name the run")
    parser.add_argument("--bench-label", action="append", default=[], metavar="BENCH=LABEL",
                        help="names another run for a bench (or BENCH/CORNER) whose folder was taken from it")
    parser.add_argument("--leave-out", action="append", default=[], metavar="BENCH",
                        help="drops a bench's rows from the table, which then says so")
    parser.add_argument("--plots", default="doc/plots")
    parser.add_argument("--table", default="doc/characteristics.rst")
    args = parser.parse_args(argv)
    try:
        bench_labels = dict(item.split("=", 1) for item in args.bench_label)
        run = Run(args.run, args.label or "the make check run in %s" % args.run, bench_labels)
        text = document(run, args.run, args.leave_out)
        plots = Path(args.plots)
        tau_codes_plot(run, plots / "tau_codes.png")
        tau_drift_plot(run, plots / "tau_drift.png")
        leak_plot(run, plots / "leak_conductance.png")
        pulse_train_plot(run, plots / "pulse_train.png")
    except (RunError, ValueError) as error:
        sys.exit("datasheet: %s" % error)
    Path(args.table).write_text(text)
    print("wrote %s" % args.table)


if __name__ == "__main__":
    main()

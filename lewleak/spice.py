"""Runs ngspice on a command bench's deck with the corner that signoff supplies."""

import os
import re
import subprocess
import sys
from collections import namedtuple
from pathlib import Path

import numpy as np

from lewleak import netlist, stimulus


class SimulationError(RuntimeError):
    pass


def corner():
    """Corner settings of this run, from the environment that signoff sets."""
    try:
        return {
            "name": os.environ["SIGNOFF_CORNER"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "temp": float(os.environ["SIGNOFF_TEMP"]),
            "header": Path(os.environ["SIGNOFF_HEADER"]),
            "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
            "dir": Path(os.environ["SIGNOFF_DIR"]),
        }
    except KeyError as missing:
        raise SimulationError("not run by signoff: %s is unset" % missing)


def _spiceinit(header_text, directory):
    # the kit's compiled models sit beside the model libraries the header loads
    match = re.search(r"^\.lib\s+(\S+)/models/cornerMOSlv\.lib", header_text, re.M)
    if not match:
        raise SimulationError("header loads no sg13g2 mos library")
    osdi = Path(match.group(1)) / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += ["osdi %s" % (osdi / name) for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    (directory / ".spiceinit").write_text("\n".join(lines) + "\n")


NEURON = Path(__file__).resolve().parents[1] / "circuits" / "lewleak_neuron.sp"


def neuron_netlist(reset_open):
    """The neuron's text; reset_open takes the reset switch's gate off mem_rst onto its own node."""
    text = NEURON.read_text()
    if reset_open:
        text = netlist.split_node(text, "lewleak_neuron", "xreset", "mem_rst", stimulus.RESET_GATE)
    return text


def run(name, body, temp=None, cells=None, top=True, reset_open=False, neuron=None):
    """Write and run deck NAME.sp; body holds the circuit and a .control block.

    temp replaces the corner's temperature; cells replaces the text of the
    cell netlist (an edited copy); top includes the neuron, and neuron replaces its text. reset_open
    holds the reset switch open from the bench, as the idle benches need while the logic holds
    mem_rst high. Returns the log.
    """
    if reset_open and not top:
        raise ValueError("the reset switch is held open only in the neuron")
    if neuron is not None and (reset_open or not top):
        raise ValueError("a replaced neuron is neither split nor left out")
    settings = corner()
    directory = settings["dir"]
    header = settings["header"].read_text()
    cell_netlist = settings["netlist"]
    if cells is not None:
        cell_netlist = directory / (name + ".cells.spice")
        cell_netlist.write_text(cells)
    includes = ".include %s" % cell_netlist
    neuron_text = neuron
    if top:
        neuron = directory / (name + ".neuron.sp")
        neuron.write_text(neuron_text if neuron_text is not None else neuron_netlist(reset_open))
        includes += "\n.include %s" % neuron
        if reset_open:
            includes += "\n" + stimulus.reset_switch_open()
    if temp is not None:
        header, count = re.subn(r"^\.temp\s+\S+", ".temp %g" % temp, header, flags=re.M)
        if count != 1:
            raise SimulationError("header has no single .temp line")
    _spiceinit(header, directory)
    deck = directory / (name + ".sp")
    deck.write_text("%s\n%s\n%s\n%s\n.end\n" % (name, header, includes, body))
    log = directory / (name + ".log")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=directory, capture_output=True, text=True)
    text = done.stdout + done.stderr
    log.write_text(text)
    bad = re.search(r"^.*(error|aborted|timestep too small|singular matrix).*$", text, re.I | re.M)
    if done.returncode != 0 or bad:
        raise SimulationError("%s failed: %s" % (name, bad.group(0) if bad else "exit %d" % done.returncode))
    return text


# A 1 pS shunt on every node, 4 ppm of one leak unit. At -40 C the off devices leave nodes with
# almost no conductance, where factoring the matrix took most of a clocked run, and the shunt
# carries the latch's snap through in a decay with the clock at rest.
NODE_SHUNT = "rshunt=1e12"

# step control of a clocked whole-neuron run, tried in turn when ngspice stops with a timestep
# failure: the step limit and the simulator options of each attempt
CLOCKED_ATTEMPTS = (
    # trapezoidal: gear at reltol 1e-3 stopped at a firing decision at tt and slow_cold on the
    # core with the redrawn latch, where trap ran through with the same spikes and fewer points.
    # chgtol 3e-15 bounds the truncation error on the femtofarad nodes of the latch and the logic,
    # which the default 10 fC leaves free, so that no flip-flop changes state inside a 1 ns step
    (1e-9, "method=trap reltol=1e-3 chgtol=3e-15"),
    # gear with Newton converged to reltol 1e-4, while trtol 70, abstol 1e-13 and chgtol 1e-15
    # keep the truncation error of gear at reltol 1e-3 (tighter only on charges under 10 fC)
    (2e-9, "reltol=1e-4 trtol=70 abstol=1e-13 chgtol=1e-15"),
)

ClockedRun = namedtuple("ClockedRun", "log step_limit accepted_points")


def run_clocked(name, body, stop, attempts=CLOCKED_ATTEMPTS, **copies):
    """Run a whole-neuron transient with its clock running; body's .control holds {tran}.

    The first attempt is trapezoidal at reltol 1e-3. A step across the latch's firing decision
    can still be accepted on a state from which every further step is rejected, and ngspice stops
    with a timestep failure. Such a run is repeated once with gear and Newton converged tighter.
    signoff takes any printed error as a failed run, so a retry is logged in retries.log in the
    run folder. Returns the log and step limit of
    the run that went through, and the time points accepted by every attempt, so that a retry
    shows in the count. attempts replaces the step control of each attempt, and copies (cells,
    neuron) are passed on to run.
    """
    if "{tran}" not in body:
        raise ValueError("body has no {tran} line")
    spent = 0
    for attempt, (step, options) in enumerate(attempts, 1):
        deck = "%s%d" % (name, attempt)
        text = ".option %s %s\n%s" % (options, NODE_SHUNT, body)
        text = text.replace("{tran}", "tran 0.5n %g 0 %g\nrusage accept" % (stop, step))
        try:
            log = run(deck, text, **copies)
            return ClockedRun(log, step, spent + accepted_points(log))
        except SimulationError as error:
            if "timestep too small" not in str(error).lower() or attempt == len(attempts):
                raise
            spent += accepted_points((corner()["dir"] / (deck + ".log")).read_text())
            with open(corner()["dir"] / "retries.log", "a") as retries:
                retries.write("%s, repeated with %s and a %g ns step limit\n"
                              % (error, attempts[attempt][1], attempts[attempt][0] * 1e9))


def accepted_points(log):
    """Time points that the transient accepted, from the line of 'rusage accept'."""
    match = re.findall(r"^Accepted timepoints[ \t]*=[ \t]*(\S+)[ \t]*$", log, re.M)
    if len(match) != 1:
        raise SimulationError("log holds %d counts of accepted time points" % len(match))
    if not match[0].isdigit():
        raise SimulationError("accepted time points read %r" % match[0])
    return int(match[0])


def read_table(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.exists():
        raise SimulationError("%s was not written" % path.name)
    lines = path.read_text().splitlines()
    if len(lines) < 2:
        raise SimulationError("%s holds no data" % path.name)
    names = lines[0].split()
    data = np.loadtxt(lines[1:], ndmin=2)
    if data.shape[1] != len(names):
        raise SimulationError("%s: %d columns for %d names" % (path.name, data.shape[1], len(names)))
    return {name: data[:, k] for k, name in enumerate(names)}


def value(log, name):
    """A 'name = number' line printed by the deck."""
    match = re.findall(r"^%s\s*=\s*(\S+)" % re.escape(name), log, re.M)
    if len(match) != 1:
        raise SimulationError("deck printed %d values of %s" % (len(match), name))
    return float(match[0])


def report(**figures):
    """Print figures for signoff, one 'name = number' a line."""
    for key, number in figures.items():
        print("%s = %.6g" % (key, number))


def bench(name, main):
    """Run a command bench's main; a failed simulation or measurement exits non-zero."""
    try:
        main()
    except (SimulationError, ValueError) as error:
        print("%s: %s" % (name, error), file=sys.stderr)
        sys.exit(1)

"""logic_flow: the control logic through the kit's stock OpenROAD flow, with its violations and slacks."""

import os
import pathlib
import re
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
DESIGN = "lewleak_ctrl"
PLATFORM = "ihp-sg13g2"
CORNERS = ["slow", "fast"]
THREADS = 2
TOOLS = ["make", "openroad", "yosys", "klayout"]


class FlowError(Exception):
    pass


# report parsers

def route_violations(log):
    """The detailed router's count after its last iteration."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log)
    if not counts:
        raise FlowError("no violation count in the detailed routing log")
    return int(counts[-1])


def route_report_entries(report):
    """Markers in the detailed router's DRC report, which is empty when routing is clean."""
    return len(re.findall(r"^\s*violation type:", report, re.M))


def antenna_violations(log):
    """Nets that the last check_antennas of the routing log found in violation."""
    nets = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", log)
    if not nets:
        raise FlowError("no antenna check in the detailed routing log")
    return int(nets[-1])


def drc_violations(database):
    """Items in a KLayout report database."""
    try:
        root = ElementTree.fromstring(database)
    except ElementTree.ParseError as error:
        raise FlowError(f"DRC report unreadable: {error}") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise FlowError("DRC report has no item list")
    return len(items.findall("item"))


def worst_slack(report, corner):
    """Worst slack in a report_checks listing, whose every path must be of the given corner."""
    corners = re.findall(r"^Corner: (\S+)\s*$", report, re.M)
    slacks = re.findall(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((?:MET|VIOLATED)\)\s*$", report, re.M)
    if not slacks:
        raise FlowError(f"no path in the {corner} slack report")
    if len(corners) != len(slacks) or any(name != corner for name in corners):
        raise FlowError(f"slack report for {corner} lists corners {sorted(set(corners))}")
    return min(float(slack) for slack in slacks)


# flow

def read(path):
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text(errors="replace")


def flow_home():
    home = pathlib.Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    if not (home / "Makefile").is_file() or not (home / "platforms" / PLATFORM).is_dir():
        raise FlowError(f"no OpenROAD flow with platform {PLATFORM} at {home} (set FLOW_HOME)")
    return home


def run(command, log, cwd, env=None):
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=cwd, env=env, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = pathlib.Path(log).read_text(errors="replace")[-3000:]
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log}\n{tail}")


def main():
    home = flow_home()
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise FlowError("not on PATH: " + ", ".join(missing))

    work = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic_flow")).resolve() / "flow"
    # a failed stage leaves its log behind, and make would then take the stage as done
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    # the caller's make variables must not reach the flow's own make
    env = {key: value for key, value in os.environ.items()
           if key not in ("MAKEFLAGS", "MAKELEVEL", "MFLAGS", "MAKEOVERRIDES")}
    env["FLOW_HOME"] = str(home)
    started = time.monotonic()
    run(["make", "-f", str(home / "Makefile"), f"FLOW_HOME={home}", f"DESIGN_CONFIG={CONFIG}",
         f"WORK_HOME={work}", f"NUM_CORES={THREADS}", "finish"], work / "make.log", work, env)

    base = f"{PLATFORM}/{DESIGN}/base"
    results, reports, logs = (work / kind / base for kind in ("results", "reports", "logs"))

    # the kit's deck, without its density rules, which hold for a whole chip after fill
    deck = home / "platforms" / PLATFORM / "drc" / "sg13g2_minimal.lydrc"
    gds = results / "6_final.gds"
    if not gds.is_file():
        raise FlowError(f"missing {gds}")
    run(["klayout", "-b", "-r", str(deck), "-rd", f"in_gds={gds}",
         "-rd", f"report_file={reports / '6_drc.lyrdb'}", "-rd", "densityRules=false"],
        logs / "6_drc.log", work, env)
    wall = time.monotonic() - started

    if "Number of DRC errors:" not in read(logs / "6_drc.log"):
        raise FlowError("the DRC deck did not finish")
    route_log = read(logs / "5_2_route.log")
    routing = route_violations(route_log)
    listed = route_report_entries(read(reports / "5_route_drc.rpt"))
    if listed != routing:
        raise FlowError(f"routing log counts {routing} violations, its report lists {listed}")
    read(reports / "drt_antennas.log")
    antenna = antenna_violations(route_log)
    drc = drc_violations(read(reports / "6_drc.lyrdb"))

    figures = {
        "violations": routing + drc + antenna,
        "route_violations": routing,
        "drc_violations": drc,
        "antenna_violations": antenna,
    }
    for corner in CORNERS:
        for check in ("setup", "hold"):
            report = read(reports / f"6_slack_{corner}_{check}.rpt")
            figures[f"{check}_slack_{corner}_ns"] = worst_slack(report, corner)
    figures["flow_wall_s"] = round(wall)
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        sys.exit(f"logic_flow: {error}")

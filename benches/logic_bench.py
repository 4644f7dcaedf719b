"""logic_bench: the control logic's self-checking testbench and its reset test, in Icarus."""

import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
DESIGN = ROOT / "rtl" / "lewleak_ctrl.sv"
# the kit's model of its clock-gating cell, read as a library so that only that cell is elaborated
CELL_MODELS = ["sg13g2_stdcell.v", "sg13g2_udp.v"]

# testbench file, top module and the figures that it must print
TESTBENCHES = [
    (ROOT / "rtl" / "lewleak_ctrl_tb.sv", "lewleak_ctrl_tb", ["checks", "failures"]),
    (ROOT / "rtl" / "lewleak_ctrl_reset_tb.sv", "lewleak_ctrl_reset_tb",
     ["reset_checks", "reset_unknowns"]),
]

# lines of the simulation log shown beside the figures
SHOWN = ("FAIL", "UNKNOWN", "random:")


class BenchError(Exception):
    pass


def read_figures(text, names):
    """Each name once as 'name = count' in a simulation's output."""
    figures = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(.*?)\s*", line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in figures:
            raise BenchError(f"{name} printed twice")
        if not re.fullmatch(r"\d+", value):
            raise BenchError(f"{name} is not a count: {value!r}")
        figures[name] = int(value)
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError("not printed: " + ", ".join(missing))
    return figures


def run(command, log):
    result = subprocess.run(command, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {log}\n"
                         + (result.stdout + result.stderr)[-2000:])
    return result.stdout


def cell_models():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BenchError("PDK_ROOT is not set")
    models = [pathlib.Path(pdk) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog" / name
              for name in CELL_MODELS]
    missing = [str(model) for model in models if not model.is_file()]
    if missing:
        raise BenchError("missing cell models: " + ", ".join(missing))
    return models


def simulate(source, top, names, out_dir):
    # the testbench goes first, so that its timescale also covers the design
    image = out_dir / f"{top}.vvp"
    libraries = []
    for model in cell_models():
        libraries += ["-l", str(model)]
    run(["iverilog", "-g2012", "-Wall", "-o", str(image), "-s", top, str(source), str(DESIGN)]
        + libraries, out_dir / f"{top}.compile.log")
    output = run(["vvp", "-n", str(image)], out_dir / f"{top}.log")
    for line in output.splitlines():
        if line.startswith(SHOWN):
            print(line)
    figures = read_figures(output, names)
    if figures[names[0]] == 0:
        raise BenchError(f"{top} made no checks")
    return figures


def main():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")
    out_dir = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic_bench"))
    out_dir.mkdir(parents=True, exist_ok=True)

    figures = {}
    for source, top, names in TESTBENCHES:
        figures.update(simulate(source, top, names, out_dir))
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        sys.exit(f"logic_bench: {error}")

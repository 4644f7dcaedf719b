import importlib.util
import pathlib

import pytest

SCRIPT = pathlib.Path(__file__).resolve().parent.parent / "benches" / "logic_bench.py"
spec = importlib.util.spec_from_file_location("logic_bench", SCRIPT)
logic_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_bench)

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "logic_bench"
NAMES = ["checks", "failures"]


def case(name):
    return (CASES / name).read_text()


def test_figures():
    assert logic_bench.read_figures(case("passing.log"), NAMES) == {"checks": 812, "failures": 3}


@pytest.mark.parametrize("name", ["missing.log", "garbled.log", "twice.log"])
def test_figures_refused(name):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_figures(case(name), NAMES)


def test_iverilog_missing(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic_bench.shutil, "which", lambda tool: None)
    with pytest.raises(logic_bench.BenchError):
        logic_bench.main()


def test_compile_error(tmp_path):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.simulate(CASES / "broken_tb.sv", "broken_tb", NAMES, tmp_path)


def test_silent_testbench(tmp_path):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.simulate(CASES / "silent_tb.sv", "silent_tb", NAMES, tmp_path)

import pytest

from lewleak import datasheet

EXTRACTED = "* The cells of bench b\n* lewleak_core, extracted by Magic\n.subckt lewleak_core vdd\n.ends\n"
SCHEMATIC = "* The cells of bench b\n* lewleak_mirror\n.subckt lewleak_mirror vdd\n.ends\n"


def write_run(root, bench, corner, log, cells=EXTRACTED, name="command.log"):
    folder = root / "spec" / bench / corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(log)
    (folder / "cells.spice").write_text(cells)
    return folder


@pytest.fixture
def run(tmp_path):
    for corner, tau in (("tt", 8.08), ("slow_cold", 8.84), ("fast_hot", 7.21)):
        write_run(tmp_path, "tau_codes", corner, "tau_code1_us = %g\ncode_error_pct = 1.5\n" % tau)
    write_run(tmp_path, "mirror_dc", "tt", "vup  =  2.5e-01\nerror_pct = 0.49\n", SCHEMATIC, "run.log")
    return datasheet.Run(tmp_path, "test run")


def test_figure_reads_command_and_deck_logs(run):
    assert run.figure("tau_codes", "slow_cold", "tau_code1_us") == 8.84
    assert run.figure("mirror_dc", "tt", "error_pct") == 0.49
    assert run.figure("tau_codes", "fast_hot", "tau_code1_us") == 7.21


def test_view_follows_the_cell_netlist(run):
    assert run.view("tau_codes") == "core extracted"
    assert run.view("mirror_dc") == "schematic"


def test_missing_run_file_or_figure_fails(run, tmp_path):
    with pytest.raises(datasheet.RunError):
        run.figure("tau_codes", "tt", "tau_code8_us")
    with pytest.raises(datasheet.RunError):
        run.figure("noise_membrane", "tt", "ktc_uv")
    with pytest.raises(datasheet.RunError):
        run.figure("mirror_dc", "fast_hot", "error_pct")
    with pytest.raises(datasheet.RunError):
        run.table("tau_codes", "tt", "decay1.dat")
    with pytest.raises(datasheet.RunError):
        datasheet.Run(tmp_path / "nowhere")
    (tmp_path / "spec" / "tau_codes" / "tt" / "command.log").unlink()
    with pytest.raises(datasheet.RunError):
        run.figure("tau_codes", "tt", "tau_code1_us")


def test_garbled_or_repeated_figure_fails(tmp_path):
    write_run(tmp_path, "b", "tt", "x_us = 8.0x\ny_us = nan\nz_us = 1\nz_us = 2\n")
    run = datasheet.Run(tmp_path)
    for name in ("x_us", "y_us", "z_us"):
        with pytest.raises(datasheet.RunError):
            run.figure("b", "tt", name)


def test_characteristics_take_min_and_max_in_either_order(run, monkeypatch):
    row = ("tau", "", "tau_codes", "tau_code1_us", "us", 1, datasheet.CORNERS)
    monkeypatch.setattr(datasheet, "CHARACTERISTICS", (row,))
    assert datasheet.characteristics(run)[0][2:5] == ["7.21", "8.08", "8.84"]
    root = run.folder
    write_run(root, "tau_codes", "slow_cold", "tau_code1_us = 7.21\n")
    write_run(root, "tau_codes", "fast_hot", "tau_code1_us = 8.84\n")
    assert datasheet.characteristics(run)[0][2:5] == ["7.21", "8.08", "8.84"]


def test_worst_row_value_in_either_order(run):
    values = run.spec / "values.csv"
    values.write_text("row,where,value,unit,netlist\nr,tt sample 1,3.9,%,schematic\nr,tt sample 2,0.5,%,schematic\n")
    assert run.worst("r") == (3.9, "tt sample 1")
    values.write_text("row,where,value,unit,netlist\nr,tt sample 1,0.5,%,schematic\nr,tt sample 2,3.9,%,schematic\n")
    assert run.worst("r") == (3.9, "tt sample 2")
    with pytest.raises(datasheet.RunError):
        run.row("r")
    with pytest.raises(datasheet.RunError):
        run.row("s")
    values.write_text("row,where,value,unit,netlist\nr,tt,abc,%,schematic\n")
    with pytest.raises(datasheet.RunError):
        run.row("r")


def test_energy_per_spike_of_a_run(tmp_path):
    # 390 pJ drawn in 10 us against 30 uW of static supply power leaves 90 pJ for 9 spikes
    write_run(tmp_path, "pulse_train", "tt", "spikes = 9\nsupply_energy_nj = 0.39\nwindow_us = 10\n")
    write_run(tmp_path, "static_power", "tt", "power_uw = 32.4\nsupply_uw = 30\nclock_uw = 2.4\n")
    assert datasheet.energy(datasheet.Run(tmp_path)) == pytest.approx(10e-12, rel=1e-9)
    write_run(tmp_path, "pulse_train", "tt", "spikes = 9\nwindow_us = 10\n")
    with pytest.raises(datasheet.RunError):
        datasheet.energy(datasheet.Run(tmp_path))


def test_number_keeps_three_digits():
    assert datasheet.number(8.07838) == "8.08"
    assert datasheet.number(0.992041) == "0.992"
    assert datasheet.number(65.6197) == "65.6"
    assert datasheet.number(-0.102727) == "-0.103"
    assert datasheet.number(1234.5) == "1234"


def test_bench_labels_name_the_run_of_each_folder(tmp_path):
    write_run(tmp_path, "b", "tt", "x = 1\n")
    run = datasheet.Run(tmp_path, "make check A", {"b/tt": "sim B", "c": "sim C"})
    assert run.label_of("b", "tt") == "sim B"
    assert run.label_of("b", "fast_hot") == "make check A"
    assert run.label_of("c", "tt") == "sim C"
    assert run.label_of("d") == "make check A"
    assert run.source() == "make check A, except b/tt from sim B; c from sim C"


def test_model_figure_names_both_views(tmp_path, monkeypatch):
    for corner in datasheet.CORNERS:
        write_run(tmp_path, "model_agreement", corner, "count_error_pct = 2.5\n")
    row = ("count", "", "model_agreement", "count_error_pct", "%", 1, datasheet.CORNERS)
    monkeypatch.setattr(datasheet, "CHARACTERISTICS", (row,))
    assert datasheet.characteristics(datasheet.Run(tmp_path))[0][6] == "model against core extracted"


def test_left_out_bench_is_dropped_and_said(run, monkeypatch):
    rows = (("tau", "", "tau_codes", "tau_code1_us", "us", 1, datasheet.CORNERS),
            ("count", "", "model_agreement", "count_error_pct", "%", 1, datasheet.CORNERS))
    monkeypatch.setattr(datasheet, "CHARACTERISTICS", rows)
    with pytest.raises(datasheet.RunError):
        datasheet.characteristics(run)
    assert [row[0] for row in datasheet.characteristics(run, ("model_agreement",))] == ["tau"]

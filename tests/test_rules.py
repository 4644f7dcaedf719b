import importlib.util
import pathlib
import subprocess
import sys

import klayout.db as db
import pytest

SCRIPT = pathlib.Path(__file__).resolve().parent.parent / "layout" / "rules.py"
spec = importlib.util.spec_from_file_location("rules", SCRIPT)
rules = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rules)

ACTIV, PSD, NWELL, METAL1, METAL2, TOPMETAL2 = (1, 0), (14, 0), (31, 0), (8, 0), (10, 0), (134, 0)


def write(path, shapes):
    """shapes: (layer, x1, y1, x2, y2) in um, all in one top cell."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("top")
    for layer, *box in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return str(path)


def tie(x, y):
    return [(ACTIV, x, y, x + 1, y + 1), (PSD, x - 0.03, y - 0.03, x + 1.03, y + 1.03)]


def nplus(x, y, width=2.0):
    return [(ACTIV, x, y, x + width, y + 1)]


def run(path):
    result = subprocess.run([sys.executable, str(SCRIPT), path], capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def figure(output, name):
    for line in output.splitlines():
        if line.startswith(name + " = "):
            return float(line.split("=")[1].split()[0])
    raise AssertionError(f"{name} not printed in {output!r}")


# LU.b

def test_tie_distance_known_answer(tmp_path):
    # the far end of the N+ box is 12 um from the tie's near edge
    path = write(tmp_path / "near.gds", tie(12, 0) + nplus(-1, 0, 2.0) + [(METAL1, 0, 5, 1, 6)])
    code, output = run(path)
    assert code == 0
    assert figure(output, "lu_b_worst_um") == pytest.approx(13.0, abs=0.05)


def test_tie_too_far_fails(tmp_path):
    path = write(tmp_path / "far.gds", tie(26, 0) + nplus(0, 0, 2.0) + [(METAL1, 0, 5, 1, 6)])
    code, output = run(path)
    assert code == 1
    assert figure(output, "lu_b_worst_um") == pytest.approx(26.0, abs=0.05)


def test_tie_distance_worst_in_either_order(tmp_path):
    near, far = nplus(-5, 0), nplus(-18, 0)
    for order, shapes in enumerate((near + far, far + near)):
        path = write(tmp_path / f"order{order}.gds", tie(2, 0) + shapes + [(METAL1, 0, 5, 1, 6)])
        layout, cell = rules.load(path)
        distance, place = rules.tie_distance(layout, cell)
        assert distance == pytest.approx(20.0, abs=0.05)
        assert place.x < -15


def test_nplus_in_a_well_is_exempt(tmp_path):
    path = write(tmp_path / "well.gds", tie(0, 0) + nplus(40, 0) + [(NWELL, 38, -2, 45, 3), (METAL1, 0, 5, 1, 6)])
    layout, cell = rules.load(path)
    assert rules.tie_distance(layout, cell)[0] == 0.0


def test_a_pmos_diffusion_is_no_tie(tmp_path):
    well_tie = [(ACTIV, 30, 0, 31, 1), (PSD, 29.9, -0.1, 31.1, 1.1), (NWELL, 29, -1, 32, 2)]
    path = write(tmp_path / "pdiff.gds", tie(0, 0) + nplus(28, 0, 1.0) + well_tie + [(METAL1, 0, 5, 1, 6)])
    layout, cell = rules.load(path)
    assert rules.tie_distance(layout, cell)[0] == pytest.approx(28.0, abs=0.05)


# space beside wide lines

def lines(layer, width, space, length=5.0):
    return [(layer, 0, 0, length, width), (layer, 0, width + space, length, 2 * width + space)]


def margin_of(tmp_path, name, shapes):
    path = write(tmp_path / name, tie(0, -20) + nplus(3, -20) + [(METAL1, 0, -30, 1, -29)] + shapes)
    code, output = run(path)
    return code, figure(output, "wide_space_margin_um")


def test_wide_metal2_spacing_passes(tmp_path):
    code, margin = margin_of(tmp_path, "m2_ok.gds", lines(METAL2, 0.5, 0.30))
    assert code == 0
    assert margin == pytest.approx(0.06, abs=0.002)


def test_wide_metal2_spacing_fails(tmp_path):
    code, margin = margin_of(tmp_path, "m2_bad.gds", lines(METAL2, 0.5, 0.22))
    assert code == 1
    assert margin == pytest.approx(-0.02, abs=0.002)


def test_narrow_lines_and_short_runs_are_exempt(tmp_path):
    narrow = lines(METAL2, 0.3, 0.22)
    short = [(METAL2, 20, 0, 20.8, 0.5), (METAL2, 20, 0.72, 20.8, 1.22)]
    path = write(tmp_path / "exempt.gds", tie(0, -20) + nplus(3, -20) + [(METAL1, 0, -30, 1, -29)] + narrow + short)
    layout, cell = rules.load(path)
    assert rules.wide_spacing(layout, cell)[1] is None


def test_metal1_rule_is_tighter_in_width(tmp_path):
    code, margin = margin_of(tmp_path, "m1_bad.gds", lines(METAL1, 0.35, 0.20))
    assert code == 1
    assert margin == pytest.approx(-0.02, abs=0.002)


def test_very_wide_lines_need_0_6(tmp_path):
    code, margin = margin_of(tmp_path, "m2_very_wide.gds", lines(METAL2, 12.0, 0.5, length=12.0))
    assert code == 1
    assert margin == pytest.approx(-0.1, abs=0.002)
    code, margin = margin_of(tmp_path, "m2_very_wide_ok.gds", lines(METAL2, 12.0, 0.7, length=12.0))
    assert code == 0
    assert margin == pytest.approx(0.1, abs=0.002)


def test_topmetal2_rule(tmp_path):
    code, margin = margin_of(tmp_path, "tm2_bad.gds", lines(TOPMETAL2, 6.0, 4.0, length=60.0))
    assert code == 1
    assert margin == pytest.approx(-1.0, abs=0.002)
    code, margin = margin_of(tmp_path, "tm2_ok.gds", lines(TOPMETAL2, 6.0, 5.5, length=60.0))
    assert code == 0
    assert margin == pytest.approx(0.5, abs=0.002)


def test_worst_margin_in_either_order(tmp_path):
    tight = [(METAL2, 0, 0, 5, 0.5), (METAL2, 0, 0.72, 5, 1.22)]
    loose = [(METAL2, 10, 0, 15, 0.5), (METAL2, 10, 0.8, 15, 1.3)]
    for order, shapes in enumerate((tight + loose, loose + tight)):
        code, margin = margin_of(tmp_path, f"space{order}.gds", shapes)
        assert code == 1
        assert margin == pytest.approx(-0.02, abs=0.002)


# inputs that cannot be judged

def test_missing_file_fails(tmp_path):
    code, output = run(str(tmp_path / "absent.gds"))
    assert code not in (0, 1)
    assert "cannot read" in output


def test_unreadable_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58not a stream file at all" * 4)
    code, output = run(str(path))
    assert code not in (0, 1)


def test_missing_layer_fails(tmp_path):
    path = write(tmp_path / "no_activ.gds", [(METAL1, 0, 0, 1, 1), (PSD, 0, 0, 1, 1)])
    code, output = run(path)
    assert code not in (0, 1)
    assert "Activ" in output

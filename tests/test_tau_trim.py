import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("tau_trim", Path(__file__).parents[1] / "benches" / "tau_trim.py")
tau_trim = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tau_trim)


def test_aim_stays_inside_both_bounds():
    assert tau_trim.aim(8.1e-6, 0.95e-6) == pytest.approx(8.15e-6)
    # a low ratio lowers the aim, so that tau(8) stays under 1 us
    assert tau_trim.aim(8.1e-6, 1.0e-6 * 8.1 / 8.2) == pytest.approx(8.1e-6)


def test_pick_scales_the_whole_membrane():
    steps = tau_trim.FIXED_STEPS
    word = tau_trim.pick(6.6e-6, 27, 8.15e-6)
    assert (steps + word) / (steps + 27) == pytest.approx(8.15 / 6.6, abs=0.5 / (steps + 27))
    assert tau_trim.pick(8.15e-6, 27, 8.15e-6) == 27


def test_pick_holds_to_the_trim_range():
    assert tau_trim.pick(1e-6, 27, 8.15e-6) == tau_trim.TOP_TRIM
    assert tau_trim.pick(20e-6, 27, 8.15e-6) == 0

import pytest

from lewleak import membrane


def test_aim_stays_inside_both_bounds():
    assert membrane.trim_aim(8.1e-6, 0.95e-6) == pytest.approx(8.15e-6)
    # a low ratio lowers the aim, so that tau(8) stays under 1 us
    assert membrane.trim_aim(8.1e-6, 1.0e-6 * 8.1 / 8.2) == pytest.approx(8.1e-6)


def test_pick_scales_the_whole_membrane():
    steps = membrane.TRIM_FIXED_STEPS
    word = membrane.trim_pick(6.6e-6, 27, 8.15e-6)
    assert (steps + word) / (steps + 27) == pytest.approx(8.15 / 6.6, abs=0.5 / (steps + 27))
    assert membrane.trim_pick(8.15e-6, 27, 8.15e-6) == 27


def test_pick_holds_to_the_trim_range():
    assert membrane.trim_pick(1e-6, 27, 8.15e-6) == membrane.TOP_TRIM
    assert membrane.trim_pick(20e-6, 27, 8.15e-6) == 0

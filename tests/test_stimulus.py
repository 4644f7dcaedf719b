import re
from pathlib import Path

import pytest

from lewleak import stimulus


def corners(line):
    text = re.search(r"pwl\((.*)\)", line).group(1)
    words = text.split()
    return [(float(words[k].rstrip("n")), words[k + 1]) for k in range(0, len(words), 2)]


def test_ramp_train_draws_each_edge_in_segments():
    line = stimulus.ramp_train("vclk_src", "clk_s", 5e-9, 9e-9, 20e-9, steps=2)
    points = corners(line)
    assert [t for t, _ in points] == pytest.approx([0, 5, 5.5, 6, 15, 15.5, 16, 25])
    assert [level for _, level in points] == ["0", "0", "{0.5*vdd}", "{vdd}", "{vdd}", "{0.5*vdd}", "0", "0"]
    assert line.endswith("r=5n")


def test_ramp_train_of_one_segment_is_a_trapezoid():
    points = corners(stimulus.ramp_train("vin_src", "in_s", 200e-9, 19e-9, 100e-9, steps=1))
    assert [t for t, _ in points] == pytest.approx([0, 200, 201, 220, 221, 300])


def test_ramp_train_rejects_what_does_not_fit():
    with pytest.raises(ValueError):
        stimulus.ramp_train("v", "n", 0, 19e-9, 20e-9, steps=2)
    with pytest.raises(ValueError):
        stimulus.ramp_train("v", "n", 0, 5e-9, 20e-9, steps=0)


def test_clock_and_pulses_keep_their_periods():
    clock = corners(stimulus.clock().splitlines()[0])
    assert clock[-1][0] - clock[1][0] == pytest.approx(20)
    pulses = corners(stimulus.pulses(20e6).splitlines()[0])
    assert pulses[-1][0] - pulses[1][0] == pytest.approx(50)
    assert pulses[3][0] - pulses[1][0] == pytest.approx(20)


def test_supply_ramp_in_segments_ends_at_full_supply_and_reference():
    text = stimulus.supplies(1e-6, segments=4)
    assert "vdd vdd 0 pwl(0 {0*vdd} 2.5e-07 {0.25*vdd} 5e-07 {0.5*vdd}" in text
    assert "1e-06 {1*vdd})" in text
    assert "iref vdd iref pwl(0 0u 2.5e-07 0.25u" in text and "1e-06 1u)" in text
    assert stimulus.supplies(1e-6) == stimulus.supplies(1e-6, segments=1)
    with pytest.raises(ValueError):
        stimulus.supplies(1e-6, segments=0)


def test_stepped_rates_are_seeded_and_stay_in_their_range():
    starts = stimulus.stepped_rate_starts(7, 200e-9, 12e-6)
    assert starts == stimulus.stepped_rate_starts(7, 200e-9, 12e-6)
    assert starts != stimulus.stepped_rate_starts(8, 200e-9, 12e-6)
    gaps = [b - a for a, b in zip(starts, starts[1:])]
    assert min(gaps) >= 1 / 12e6 - 1e-15 and max(gaps) <= 1 / 5e6 + 1e-15
    # the rate steps, so more than one gap occurs
    assert len({round(gap * 1e12) for gap in gaps}) > 3
    with pytest.raises(ValueError):
        stimulus.stepped_rate_starts(7, 200e-9, 12e-6, low=5e6, high=50e6)


def test_pulse_list_draws_each_pulse_with_edges():
    line = stimulus.pulse_list([200e-9, 337.5e-9])
    text = re.search(r"pwl\((.*)\)", line.replace("\n+", ""), re.S).group(1)
    words = text.split()
    times = [float(words[k].rstrip("n")) for k in range(0, len(words), 2)]
    assert times == pytest.approx([0, 200, 201, 220, 221, 337.5, 338.5, 357.5, 358.5])
    assert line.endswith("rin in_s in 50")
    assert stimulus.charge_centres([200e-9]) == pytest.approx([210.5e-9])
    with pytest.raises(ValueError):
        stimulus.pulse_list([200e-9, 215e-9])
    with pytest.raises(ValueError):
        stimulus.pulse_list([])


def test_trim_sets_each_bit_of_its_word():
    text = stimulus.trim(0b100101)
    levels = re.findall(r"^vtrim(\d) trim\d_s 0 (\S+)$", text, re.M)
    assert levels == [("0", "{vdd}"), ("1", "0"), ("2", "{vdd}"), ("3", "0"), ("4", "0"), ("5", "{vdd}")]
    assert text.count(" 1k") == stimulus.TRIM_BITS
    for word in (-1, 1 << stimulus.TRIM_BITS):
        with pytest.raises(ValueError):
            stimulus.trim(word)


def test_neuron_carries_the_default_trim():
    assert stimulus.neuron().startswith(stimulus.trim(stimulus.DEFAULT_TRIM))
    assert stimulus.trim(5) in stimulus.idle_neuron(1, trim_word=5)


@pytest.mark.parametrize("deck", ["core_leak", "comparator_decide", "comparator_offset", "noise_comparator",
                                  "noise_membrane"])
def test_core_decks_hold_the_default_trim(deck):
    text = (Path(__file__).resolve().parents[1] / "benches" / (deck + ".sp")).read_text()
    assert stimulus.trim() in text.replace(" noisy=0", "")

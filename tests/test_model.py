import json
import math

import numpy as np
import pytest

from lewleak import model, stimulus

PERIOD = model.CLOCK_PERIOD


def neuron(conductance=500e-9, offset_current=0.0, charge=20e-15, threshold_offset=0.0, dead_time=160e-9,
           capacitance=2e-12):
    return model.Parameters(capacitance=capacitance, above_rest=[0.0, 0.05, 0.1],
                            conductance=[conductance] * 3, offset_current=offset_current, charge=charge,
                            threshold_offset=threshold_offset, dead_time=dead_time)


def test_constant_current_fires_at_the_lif_interval():
    # tau = 4 us and the asymptote 120 mV, so 60 mV is crossed after tau ln 2
    parameters = neuron(offset_current=60e-9)
    spikes = model.run(parameters, [], 0.06, 20e-6)
    crossing = 4e-6 * math.log(2)
    intervals = np.diff(spikes)
    assert len(intervals) >= 5
    # the crossing waits for the next falling edge and is registered half a cycle later
    assert np.all(intervals >= 160e-9 + crossing + PERIOD / 2 - 1e-12)
    assert np.all(intervals <= 160e-9 + crossing + 3 * PERIOD / 2 + 1e-12)


def test_doubled_conductance_moves_the_interval_by_more_than_a_cycle():
    single = np.diff(model.run(neuron(offset_current=60e-9), [], 0.04, 20e-6)).mean()
    double = np.diff(model.run(neuron(conductance=1e-6, offset_current=60e-9), [], 0.04, 20e-6)).mean()
    assert double - single > 10 * PERIOD


def test_one_pulse_steps_the_membrane_by_charge_over_capacitance():
    # q / C = 10 mV on an almost lossless membrane
    parameters = neuron(conductance=1e-15)
    assert len(model.run(parameters, [1e-6], 0.0099, 2e-6)) == 1
    assert len(model.run(parameters, [1e-6], 0.0101, 2e-6)) == 0
    assert len(model.run(parameters._replace(capacitance=1e-12), [1e-6], 0.0199, 2e-6)) == 1


def test_threshold_offset_adds_to_the_threshold():
    parameters = neuron(conductance=1e-15, threshold_offset=0.002)
    assert len(model.run(parameters, [1e-6], 0.0079, 2e-6)) == 1
    assert len(model.run(parameters, [1e-6], 0.0081, 2e-6)) == 0


def test_release_and_refractory_follow_the_control_logic():
    # a current far above threshold fires at every edge the hold-off allows
    spikes = model.run(neuron(offset_current=10e-6), [], 0.05, 1e-6, release=100e-9)
    # the synchroniser takes the first two rising edges after release, mem_rst falls on the
    # third, and cmp is ignored for one cycle more
    assert spikes[0] == pytest.approx(model.FIRST_EDGE + 9 * PERIOD)
    # eight cycles of reset and one ignored
    assert np.diff(spikes) == pytest.approx(np.full(len(spikes) - 1, 10 * PERIOD))


def test_pulses_during_the_dead_time_are_lost():
    parameters = neuron(conductance=1e-15)
    first = model.run(parameters, [1e-6], 0.0099, 3e-6)
    assert len(first) == 1
    inside = model.run(parameters, [1e-6, first[0] + 100e-9], 0.0099, 3e-6)
    after = model.run(parameters, [1e-6, first[0] + 170e-9], 0.0099, 3e-6)
    assert len(inside) == 1
    assert len(after) == 2 and after[1] - after[0] == pytest.approx(10 * PERIOD)


@pytest.mark.parametrize("seed, threshold, stop", [(2, 0.023, 7e-6), (7, 0.045, 12e-6)])
def test_spike_count_holds_when_the_step_is_halved(seed, threshold, stop):
    parameters = model.Parameters(capacitance=2e-12, above_rest=[0.0, 0.05, 0.1],
                                  conductance=[700e-9, 750e-9, 820e-9], offset_current=0.3e-9,
                                  charge=20e-15, threshold_offset=0.001, dead_time=160e-9)
    starts = stimulus.stepped_rate_starts(seed, 200e-9, stop - 300e-9)
    centres = stimulus.charge_centres(starts)
    coarse = model.run(parameters, centres, threshold, stop, step=2e-9)
    fine = model.run(parameters, centres, threshold, stop, step=1e-9)
    finer = model.run(parameters, centres, threshold, stop, step=0.5e-9)
    assert len(coarse) >= 10
    assert len(coarse) == len(fine) == len(finer)


@pytest.mark.parametrize("field, value", [
    ("capacitance", float("nan")),
    ("capacitance", -2e-12),
    ("charge", 0.0),
    ("dead_time", "160n"),
    ("offset_current", None),
    ("conductance", [500e-9, -1e-9, 500e-9]),
    ("above_rest", [0.0, 0.1, 0.05]),
    ("conductance", [500e-9, 500e-9]),
])
def test_garbled_parameter_fails(field, value):
    with pytest.raises(ValueError):
        model.run(neuron()._replace(**{field: value}), [], 0.05, 1e-6)


def test_parameter_file_round_trip_and_missing_field(tmp_path):
    path = tmp_path / "params.json"
    model.save(neuron(offset_current=0.3e-9), path, "model_params at tt, code 3")
    loaded, about = model.load(path)
    assert about == "model_params at tt, code 3"
    assert loaded.offset_current == pytest.approx(0.3e-9)
    assert loaded.conductance == pytest.approx([500e-9] * 3)

    record = json.loads(path.read_text())
    del record["charge"]
    path.write_text(json.dumps(record))
    with pytest.raises(ValueError):
        model.load(path)
    path.write_text("{\"capacitance\": ")
    with pytest.raises(ValueError):
        model.load(path)


def test_scaled_conductance_raises_the_rate_threshold():
    # at 4 uS the membrane peaks near 55 mV just after each pulse at 10 MHz
    parameters = neuron()
    assert model.rate(parameters, 10e6, 0.06, window=10e-6) > 0
    assert model.rate(model.scaled(parameters, 8), 10e6, 0.06, window=10e-6) == 0


def test_a_pulse_across_the_end_of_the_hold_brings_its_late_share():
    parameters = neuron(conductance=1e-15)
    first = model.run(parameters, [1e-6], 0.0099, 3e-6)[0]
    # the hold ends 160 ns after the spike, 5 ns after this pulse's centre, so a quarter of its
    # 10 mV comes after the release
    centre = first + 155e-9
    assert len(model.run(parameters, [1e-6, centre], 0.0024, 3e-6)) == 2
    assert len(model.run(parameters, [1e-6, centre], 0.0026, 3e-6)) == 1
    assert len(model.run(parameters, [1e-6, centre], 0.0026, 3e-6, width=40e-9)) == 2


def test_model_clock_matches_the_bench_clock():
    assert model.FIRST_EDGE == pytest.approx(stimulus.FIRST_EDGE)
    assert model.CLOCK_PERIOD == pytest.approx(stimulus.CLOCK_PERIOD)

import importlib.util
from pathlib import Path

from lewleak import model

BENCH = Path(__file__).resolve().parents[1] / "benches" / "model_agreement.py"


def agreement_bench():
    spec = importlib.util.spec_from_file_location("model_agreement", BENCH)
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


def nominal():
    # the typical corner's model_params figures, with G scaled to the bench's code
    units = agreement_bench().UNITS
    return model.Parameters(capacitance=2.03e-12, above_rest=[0.0, 0.05, 0.1], conductance=[250e-9 * units] * 3,
                            offset_current=0.0, charge=19.9e-15, threshold_offset=0.8e-3, dead_time=160e-9)


def test_the_leak_sets_the_count_on_the_bench_stimulus():
    bench = agreement_bench()
    starts = bench.pulse_starts()
    count = bench.model_spikes(nominal(), starts).size
    assert count >= 10
    for scale in bench.SCALES:
        assert abs(bench.model_spikes(nominal(), starts, scale).size / count - 1) >= 0.15


def test_a_small_leak_error_leaves_the_count():
    bench = agreement_bench()
    starts = bench.pulse_starts()
    count = bench.model_spikes(nominal(), starts).size
    for scale in (0.95, 1.05):
        assert bench.model_spikes(nominal(), starts, scale).size == count

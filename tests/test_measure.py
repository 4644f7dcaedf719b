import numpy as np
import pytest

from lewleak import measure


def test_decay_fit_finds_tau_and_free_asymptote():
    t = np.linspace(0, 40e-6, 400)
    v = 0.203 + 0.1 * np.exp(-t / 8e-6)
    tau, v_inf, amplitude = measure.fit_decay(t, v)
    assert tau == pytest.approx(8e-6, rel=1e-4)
    assert v_inf == pytest.approx(0.203, abs=1e-6)
    assert amplitude == pytest.approx(0.1, rel=1e-4)


def test_decay_fit_tells_half_and_double_tau_apart():
    t = np.linspace(0, 20e-6, 400)
    for tau in (2e-6, 4e-6):
        fitted, _, _ = measure.fit_decay(t, 0.2 + 0.1 * np.exp(-t / tau))
        assert fitted == pytest.approx(tau, rel=1e-3)


def test_decay_fit_rejects_step_ripple_and_garbage():
    t = np.linspace(0, 10e-6, 100)
    with pytest.raises(ValueError):
        measure.fit_decay(t, np.where(t > 5e-6, 0.3, 0.2))
    with pytest.raises(ValueError):
        measure.fit_decay(t, 0.2 + 0.01 * np.sin(t * 1e6))
    with pytest.raises(ValueError):
        measure.fit_decay(t, np.full_like(t, np.nan))
    with pytest.raises(ValueError):
        measure.fit_decay(t[:3], t[:3])
    with pytest.raises(ValueError):
        measure.fit_decay(t[::-1], np.exp(-t / 2e-6))


def triode(v, beta=2.5e-6, veff=0.25, n=1.3):
    return beta * (veff * v - n * v * v / 2)


def test_spread_of_triode_law():
    v = 0.2 + np.arange(0, 0.1001, 0.001)
    i = triode(v - 0.2)
    spread, g_lock = measure.conductance_spread(v, i, 0.2, 0.0)
    # g = beta (veff - n x / 2) from 1 to 100 mV, against x = 50 mV
    expected = (1.3 * 0.099 / 2) / (0.25 - 1.3 * 0.05 / 2)
    assert spread == pytest.approx(expected, rel=1e-6)
    assert g_lock == pytest.approx(2.5e-6 * (0.25 - 1.3 * 0.025), rel=1e-6)


def test_spread_subtracts_rest_current():
    v = 0.2 + np.arange(0, 0.1001, 0.001)
    offset = 3e-9
    with_offset, _ = measure.conductance_spread(v, triode(v - 0.2) + offset, 0.2, offset)
    without, _ = measure.conductance_spread(v, triode(v - 0.2), 0.2, 0.0)
    assert with_offset == pytest.approx(without, rel=1e-9)


def test_spread_needs_the_whole_span():
    v = 0.2 + np.arange(0, 0.05, 0.0025)
    with pytest.raises(ValueError):
        measure.conductance_spread(v, triode(v - 0.2), 0.2, 0.0)
    with pytest.raises(ValueError):
        measure.conductance_spread(v, triode(v - 0.2)[:-1], 0.2, 0.0)


def test_crossings_rising_and_falling_edges():
    t = np.array([0, 1, 2, 3, 4, 5], dtype=float)
    x = np.array([0, 0, 1, 1, 0, 0], dtype=float)
    assert measure.crossings(t, x, 0.5, rising=True) == pytest.approx([1.5])
    assert measure.crossings(t, x, 0.5, rising=False) == pytest.approx([3.5])
    assert measure.pulse_widths(t, x, 0.5) == pytest.approx([2.0])


def test_mean_interval_and_bad_events():
    assert measure.mean_interval([1.0, 2.0, 4.0]) == pytest.approx(1.5)
    with pytest.raises(ValueError):
        measure.mean_interval([1.0])
    with pytest.raises(ValueError):
        measure.mean_interval([2.0, 1.0])


def test_missed_resets_counts_only_unreset_spikes():
    t = np.linspace(0, 10, 1001)
    v = np.full_like(t, 0.3)
    v[(t > 2) & (t < 2.5)] = 0.2
    assert measure.missed_resets(t, v, [2.0, 6.0], 0.2, window=1.0, tolerance=0.01) == 1
    with pytest.raises(ValueError):
        measure.missed_resets(t, v, [20.0], 0.2, window=1.0, tolerance=0.01)


def test_early_spikes_counts_spikes_below_the_level():
    t = np.linspace(0, 10, 1001)
    v = np.full_like(t, 0.28)
    v[(t > 3.5) & (t < 4)] = 0.305
    # the spike at 4 follows a crossing, the one at 8 does not
    assert measure.early_spikes(t, v, [4.0, 8.0], 0.29, window=1.0) == 1
    assert measure.early_spikes(t, v, [8.0, 4.0], 0.29, window=1.0) == 1
    assert measure.early_spikes(t, v, [4.0], 0.29, window=0.2) == 0
    assert measure.early_spikes(t, v, [4.0], 0.31, window=1.0) == 1
    with pytest.raises(ValueError):
        measure.early_spikes(t, v, [0.5], 0.29, window=1.0)
    with pytest.raises(ValueError):
        measure.early_spikes(t[:5], v[:4], [0.5], 0.29, window=0.1)


def test_lif_law_of_the_specification():
    # 2 pF, 500 nS, 20 fC at 10 MHz: v_inf 0.4 V, tau 4 us, theta 0.1 V
    interval = measure.lif_interval(2e-12, 500e-9, 20e-15, 10e6, 0.1, 160e-9)
    assert interval == pytest.approx(160e-9 + 4e-6 * np.log(4 / 3), rel=1e-9)
    assert measure.lif_interval(2e-12, 500e-9, 20e-15, 10e6, 0.5, 0) == float("inf")
    assert measure.law_error_pct(1.1, 1.0) == pytest.approx(10)
    assert measure.law_error_pct(0.9, 1.0) == pytest.approx(10)
    with pytest.raises(ValueError):
        measure.law_error_pct(float("inf"), 1.0)


def probe_runs(loop, source, load):
    """Voltage and current injection results for v_driver = -A v_load - Zs i, v_load = Zl (i + Ix)."""
    # voltage run: v_load - v_driver = 1 and i = v_load / Zl
    v_load = 1.0 / (1.0 + loop + source / load)
    v_driver = v_load - 1.0
    # current run: v = -A v - Zs i and v = Zl (i + 1); the probe carries -i
    i = -(1.0 + loop) * load / (source + (1.0 + loop) * load)
    return v_driver, v_load, -i


def test_loop_gain_recovers_a_loaded_loop_both_ways():
    f = np.logspace(1, 8, 300)
    s = 2j * np.pi * f
    amplifier = 1e3 / ((1 + s / (2 * np.pi * 1e3)) * (1 + s / (2 * np.pi * 1e6)))
    for source, load in ((1e3, 1e6), (1e6, 1e3)):
        gain = measure.loop_gain(*probe_runs(amplifier, source, load))
        assert gain == pytest.approx(amplifier * load / (load + source), rel=1e-9)


def test_phase_margin_of_two_pole_loop():
    f = np.logspace(1, 8, 2000)
    s = 2j * np.pi * f
    gain = 1e3 / ((1 + s / (2 * np.pi * 1e3)) * (1 + s / (2 * np.pi * 1e6)))
    pm, crossover = measure.phase_margin(f, gain)
    # unity gain near 786 kHz; margin 180 - 90 - atan(0.786) = 51.8 deg
    w = np.abs(gain)
    assert crossover == pytest.approx(f[np.argmin(np.abs(w - 1))], rel=0.01)
    assert pm == pytest.approx(180 - np.degrees(np.arctan(crossover / 1e3) + np.arctan(crossover / 1e6)), abs=0.1)
    assert 45 < pm < 60


def test_phase_margin_rejects_positive_feedback_and_no_crossover():
    f = np.logspace(1, 8, 100)
    s = 2j * np.pi * f
    gain = 1e3 / (1 + s / (2 * np.pi * 1e3))
    with pytest.raises(ValueError):
        measure.phase_margin(f, -gain)
    with pytest.raises(ValueError):
        measure.phase_margin(f, np.full(f.shape, 1e3, dtype=complex))


def test_settle_time_last_exit_from_band():
    t = np.linspace(0, 10, 101)
    x = np.where(t < 4, 1.0, 0.0)
    x[60] = 0.5
    assert measure.settle_time(t, x, 0.0, 0.1) == pytest.approx(6.1)
    with pytest.raises(ValueError):
        measure.settle_time(t, 1 - x, 0.0, 0.1)


def test_code_error_picks_the_worst_code_either_order():
    base = {n: 8e-6 / n for n in range(1, 9)}
    for worst in (2, 8):
        taus = dict(base)
        taus[worst] *= 1.07
        taus[5 if worst == 2 else 3] *= 0.97
        assert measure.code_error(taus) == pytest.approx(0.07, rel=1e-9)
    with pytest.raises(ValueError):
        measure.code_error({2: 4e-6, 3: 2.7e-6})


def test_drift_picks_the_worst_temperature_either_order():
    assert measure.drift({-40: 1.12, 27: 1.0, 125: 0.95}) == pytest.approx(0.12)
    assert measure.drift({-40: 0.95, 27: 1.0, 125: 1.12}) == pytest.approx(0.12)
    assert measure.drift({-40: 0.85, 27: 1.0, 125: 1.12}) == pytest.approx(0.15)
    with pytest.raises(ValueError):
        measure.drift({-40: 1.0, 125: 1.0})


def locked_replica(g_unit=275e-9, r_ref=500e3, r_divider=1e6, offset=0.0):
    # vtop 0.3 V, vrest 0.2 V, m locked at the divider's 0.25 V
    i_ref = 0.05 / r_ref
    i_top = i_ref + 0.1 / r_divider
    return dict(v_top=0.3, v_rest=0.2, v_m=0.25, i_top=i_top, v_divider=0.1, i_divider=0.1 / r_divider,
                v_unit=0.05, i_unit=g_unit * 0.05 + offset, i_unit_rest=offset)


def test_unit_ratio_of_a_known_replica():
    # replica mean unit 1 / (8 x 500 kohm) = 250 nS
    assert measure.unit_ratio(**locked_replica()) == pytest.approx(1.1, rel=1e-9)
    assert measure.unit_ratio(**locked_replica(g_unit=125e-9)) == pytest.approx(0.5, rel=1e-9)


def test_unit_ratio_removes_divider_and_rest_current():
    plain = measure.unit_ratio(**locked_replica(r_divider=2e6))
    shifted = measure.unit_ratio(**locked_replica(r_divider=2e6, offset=-1e-9))
    assert plain == pytest.approx(1.1, rel=1e-9)
    assert shifted == pytest.approx(plain, rel=1e-9)


def test_unit_ratio_rejects_a_replica_off_or_garbled():
    with pytest.raises(ValueError):
        measure.unit_ratio(**dict(locked_replica(), v_m=0.3))
    with pytest.raises(ValueError):
        measure.unit_ratio(**dict(locked_replica(), i_top=0.09e-6))
    with pytest.raises(ValueError):
        measure.unit_ratio(**dict(locked_replica(), i_unit=float("nan")))
    with pytest.raises(ValueError):
        measure.unit_ratio(**dict(locked_replica(), v_divider=0.0))


def test_spread_shares_of_known_terms():
    rng = np.random.default_rng(3)
    lock = rng.normal(0, 1.0, 400)
    ratio = rng.normal(0, 0.5, 400)
    rest = rng.normal(0, 0.25, 400)
    values = 0.04 * lock - 1.0 * ratio * 0.01 + 0.01 * rest
    shares = measure.spread_shares(values, {"lock": lock, "ratio": ratio})
    # variances 16e-4, 0.25e-4 and 0.0625e-4 of 16.3125e-4 in all
    assert shares["lock"][0] == pytest.approx(0.04, rel=0.02)
    assert shares["ratio"][0] == pytest.approx(-0.01, rel=0.05)
    assert shares["lock"][1] == pytest.approx(16 / 16.3125, abs=0.02)
    assert shares["ratio"][1] == pytest.approx(0.25 / 16.3125, abs=0.005)
    assert shares["remainder"][1] == pytest.approx(0.0625 / 16.3125, abs=0.002)


def test_spread_shares_follow_the_terms_in_either_order():
    rng = np.random.default_rng(5)
    small, large = rng.normal(0, 1, 200), rng.normal(0, 1, 200)
    values = 0.3 * small + 2.0 * large
    forward = measure.spread_shares(values, {"small": small, "large": large})
    backward = measure.spread_shares(values, {"large": large, "small": small})
    for shares in (forward, backward):
        assert shares["large"][1] > 0.9 > 0.1 > shares["small"][1]
        assert shares["large"][0] == pytest.approx(2.0, rel=1e-9)


def test_spread_shares_reject_bad_input():
    values = np.arange(10.0)
    with pytest.raises(ValueError):
        measure.spread_shares(values, {"flat": np.ones(10)})
    with pytest.raises(ValueError):
        measure.spread_shares(values, {"short": np.arange(9.0)})
    with pytest.raises(ValueError):
        measure.spread_shares(np.ones(10), {"term": np.arange(10.0)})
    with pytest.raises(ValueError):
        measure.spread_shares(values, {"term": np.append(np.arange(9.0), np.nan)})
    with pytest.raises(ValueError):
        measure.spread_shares(values, {})


def test_window_charge_sums_the_windows_and_cancels_alternation():
    time = np.linspace(0, 10, 1001)
    current = np.where((time % 2) < 1, 3.0, 0.0) + np.where(np.arange(time.size) % 2, 0.5, -0.5)
    starts = np.array([0.1, 2.1, 4.1])
    charge = measure.window_charge(time, current, starts, starts + 0.8)
    assert abs(charge - 3 * 0.8 * 3.0) < 0.01


def test_window_charge_rejects_bad_windows():
    time = np.linspace(0, 1, 11)
    for starts, stops in (([0.5], [0.4]), ([0.5], [1.5]), ([], []), ([0.1, 0.2], [0.3])):
        with pytest.raises(ValueError):
            measure.window_charge(time, np.ones(11), starts, stops)


def test_conductance_curve_of_triode_law():
    v = 0.2 + np.arange(0.1, -0.0001, -0.001)
    above, g = measure.conductance_curve(v, triode(v - 0.2), 0.2, 0.0)
    assert np.all(np.diff(above) > 0)
    assert above[0] == pytest.approx(0.001) and above[-1] == pytest.approx(0.1)
    assert g == pytest.approx(2.5e-6 * (0.25 - 1.3 * above / 2), rel=1e-9)


def test_energy_per_spike_takes_out_the_static_part():
    # 30 uW over 10 us is 300 pJ; 9 spikes share the other 90 pJ
    energy = measure.energy_per_spike(390e-12, 30e-6, 10e-6, 9)
    assert energy == pytest.approx(10e-12, rel=1e-9)
    assert measure.energy_per_spike(390e-12, 15e-6, 10e-6, 9) == pytest.approx(26.67e-12, rel=1e-3)


def test_energy_per_spike_rejects_bad_input():
    with pytest.raises(ValueError):
        measure.energy_per_spike(300e-12, 30e-6, 10e-6, 9)
    with pytest.raises(ValueError):
        measure.energy_per_spike(390e-12, 30e-6, 10e-6, 0)
    with pytest.raises(ValueError):
        measure.energy_per_spike(float("nan"), 30e-6, 10e-6, 9)
    with pytest.raises(ValueError):
        measure.energy_per_spike(390e-12, -30e-6, 10e-6, 9)
    with pytest.raises(ValueError):
        measure.energy_per_spike(390e-12, 30e-6, 10e-6, 8.5)


def test_leak_table_finds_conductance_and_rest_current():
    v = 0.2 + np.arange(0, 0.1001, 0.0025)
    i = -0.3e-9 + 750e-9 * (v - 0.2) + 1e-6 * (v - 0.2) ** 2
    above, g, i_rest = measure.leak_table(v, i, 0.2)
    assert i_rest == pytest.approx(-0.3e-9, abs=1e-15)
    assert above[0] == 0 and above[-1] == pytest.approx(0.1)
    assert g[-1] == pytest.approx(750e-9 + 1e-7, rel=1e-6)
    assert g[0] == pytest.approx(750e-9 + 1e-6 * 0.0025, rel=1e-6)
    # an offset of the opposite sign is read as such
    assert measure.leak_table(v, i + 0.6e-9, 0.2)[2] == pytest.approx(0.3e-9, abs=1e-15)


def test_leak_table_rejects_garbage():
    v = 0.2 + np.arange(0, 0.1001, 0.0025)
    with pytest.raises(ValueError):
        measure.leak_table(v, -(v - 0.2) * 1e-6, 0.2)
    with pytest.raises(ValueError):
        measure.leak_table(v[::-1], (v[::-1] - 0.2) * 1e-6, 0.2)
    with pytest.raises(ValueError):
        measure.leak_table(v + 0.01, (v - 0.2) * 1e-6, 0.2)
    with pytest.raises(ValueError):
        measure.leak_table(v, np.full_like(v, np.nan), 0.2)


def test_pulse_charge_counts_each_pulse_above_the_quiet_level():
    t = np.linspace(0, 600e-9, 6001)
    current = np.full_like(t, 5e-9)
    for start in (200e-9, 300e-9, 400e-9, 500e-9):
        current[(t >= start) & (t < start + 20e-9)] += 1e-6
    starts = np.array([190e-9, 290e-9, 390e-9, 490e-9])
    charge = measure.pulse_charge(t, current, starts, starts + 80e-9, 90e-9, 190e-9)
    assert charge == pytest.approx(20e-15, rel=0.01)
    assert measure.pulse_charge(t, -current, starts, starts + 80e-9, 90e-9, 190e-9) == pytest.approx(-20e-15, rel=0.01)
    with pytest.raises(ValueError):
        measure.pulse_charge(t, current, starts, starts + 80e-9, 190e-9, 90e-9)
    with pytest.raises(ValueError):
        measure.pulse_charge(t, current, starts, starts + 200e-9, 90e-9, 190e-9)


def test_decision_edge_is_the_falling_edge_before_the_registering_edge():
    assert measure.decision_edge(505.9e-9, 5.5e-9, 20e-9) == pytest.approx(495.5e-9)
    assert measure.decision_edge(525.4e-9, 5.5e-9, 20e-9) == pytest.approx(495.5e-9)
    with pytest.raises(ValueError):
        measure.decision_edge(10e-9, 5.5e-9, 20e-9)
    with pytest.raises(ValueError):
        measure.decision_edge(float("nan"), 5.5e-9, 20e-9)


def logic_trace(resets, spikes, stop=1e-6):
    t = np.arange(0, stop, 0.1e-9)
    mem_rst = np.zeros_like(t)
    spike = np.zeros_like(t)
    for start in resets:
        mem_rst[(t >= start) & (t < start + 160e-9)] = 1.2
    for start in spikes:
        spike[(t >= start) & (t < start + 20e-9)] = 1.2
    return t, mem_rst, spike


def test_stray_events_pass_the_logic_sequence():
    t, mem_rst, spike = logic_trace([105.9e-9, 405.9e-9], [106e-9, 406e-9])
    assert measure.stray_events(t, mem_rst, spike, 0.6, 5.5e-9, 20e-9) == 0


def test_stray_events_count_a_lone_reset_a_lone_spike_and_an_off_edge_pair():
    t, mem_rst, spike = logic_trace([105.9e-9, 438.9e-9], [106e-9])
    assert measure.stray_events(t, mem_rst, spike, 0.6, 5.5e-9, 20e-9) == 1
    t, mem_rst, spike = logic_trace([105.9e-9], [106e-9, 626e-9])
    assert measure.stray_events(t, mem_rst, spike, 0.6, 5.5e-9, 20e-9) == 1
    t, mem_rst, spike = logic_trace([438.9e-9], [439e-9])
    assert measure.stray_events(t, mem_rst, spike, 0.6, 5.5e-9, 20e-9) == 2
    with pytest.raises(ValueError):
        measure.stray_events(t[:1], mem_rst[:1], spike[:1], 0.6, 5.5e-9, 20e-9)

"""Waveform measurements of the Lewleak benches."""

import math

import numpy as np
from scipy.optimize import curve_fit


def _arrays(*columns, minimum=2):
    out = []
    for column in columns:
        values = np.asarray(column, dtype=float)
        if values.ndim != 1 or values.size < minimum:
            raise ValueError("need a one-dimensional series of at least %d points" % minimum)
        if not np.all(np.isfinite(values)):
            raise ValueError("series holds a non-finite value")
        out.append(values)
    if len({len(v) for v in out}) != 1:
        raise ValueError("series differ in length")
    return out


def fit_decay(time, volts):
    """Fit v = v_inf + a exp(-t / tau); return (tau, v_inf, a).

    The asymptote is free, so a constant offset current into the node
    moves v_inf and leaves tau alone.
    """
    t, v = _arrays(time, volts, minimum=8)
    if np.any(np.diff(t) <= 0):
        raise ValueError("time must increase")
    t0 = t[0]
    span = t[-1] - t0
    guess_inf = v[-1]
    guess_a = v[0] - v[-1]
    if guess_a == 0:
        raise ValueError("no decay in the window")
    guess_tau = span / 3

    def law(x, tau, v_inf, a):
        return v_inf + a * np.exp(-(x - t0) / tau)

    try:
        (tau, v_inf, a), _ = curve_fit(law, t, v, p0=(guess_tau, guess_inf, guess_a), maxfev=5000)
    except RuntimeError as error:
        raise ValueError("decay fit did not converge: %s" % error)
    if not 0 < tau < 2 * span:
        raise ValueError("window does not resolve a decay")
    residual = np.sqrt(np.mean((law(t, tau, v_inf, a) - v) ** 2))
    if residual > 0.02 * abs(a):
        raise ValueError("waveform is not an exponential decay")
    return tau, v_inf, a


def conductance_curve(volts, amps, v_rest, i_rest, low=0.001, high=0.1):
    """Large-signal conductance G = (I(V) - I(v_rest)) / (V - v_rest) over low..high above rest.

    Returns (volts above rest, G), sorted by voltage.
    """
    v, i = _arrays(volts, amps, minimum=3)
    above = v - v_rest
    slack = 1e-4
    keep = (above >= low - slack) & (above <= high + slack)
    if keep.sum() < 3:
        raise ValueError("fewer than three points in the span above rest")
    if above[keep].min() > low + slack or above[keep].max() < high - slack:
        raise ValueError("points do not cover the span above rest")
    order = np.argsort(above[keep])
    return above[keep][order], ((i[keep] - i_rest) / above[keep])[order]


def conductance_spread(volts, amps, v_rest, i_rest, v_lock=0.05, low=0.001, high=0.1):
    """Large-signal conductance spread (Gmax - Gmin) / G(v_lock) over low..high above rest.

    The default span starts 1 mV above rest, because the specification's span starts at rest and
    the quotient has no value at rest itself. Returns (spread, g_lock).
    """
    above, g = conductance_curve(volts, amps, v_rest, i_rest, low, high)
    g_lock = np.interp(v_lock, above, g)
    if not g_lock > 0:
        raise ValueError("conductance at the lock point is not positive")
    return (g.max() - g.min()) / g_lock, g_lock


def crossings(time, signal, level, rising=True):
    """Times at which signal crosses level, rising or falling, by linear interpolation."""
    t, x = _arrays(time, signal)
    above = x > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = t[index], t[index + 1]
    x0, x1 = x[index], x[index + 1]
    return t0 + (level - x0) * (t1 - t0) / (x1 - x0)


def mean_interval(times):
    """Mean interval of an increasing series of event times."""
    events = np.asarray(times, dtype=float)
    if events.size < 2:
        raise ValueError("need two events for an interval")
    gaps = np.diff(events)
    if np.any(gaps <= 0):
        raise ValueError("event times must increase")
    return float(gaps.mean())


def missed_resets(time, vmem, spike_times, v_rest, window, tolerance):
    """Count spikes after which vmem did not come within tolerance of rest inside window."""
    t, v = _arrays(time, vmem)
    missed = 0
    for start in spike_times:
        inside = (t >= start) & (t <= start + window)
        if not inside.any():
            raise ValueError("a spike lies outside the waveform")
        if v[inside].min() > v_rest + tolerance:
            missed += 1
    return missed


def early_spikes(time, vmem, spike_times, level, window):
    """Count spikes before which vmem stayed below level for the whole window."""
    t, v = _arrays(time, vmem)
    early = 0
    for start in spike_times:
        before = (t >= start - window) & (t <= start)
        if start - window < t[0] or not before.any():
            raise ValueError("a spike lies too close to the start of the waveform")
        if v[before].max() < level:
            early += 1
    return early


def pulse_widths(time, signal, level):
    """Widths of the high pulses of a logic signal that both start and end inside the record."""
    up = crossings(time, signal, level, rising=True)
    down = crossings(time, signal, level, rising=False)
    widths = []
    for start in up:
        later = down[down > start]
        if later.size:
            widths.append(later[0] - start)
    return np.asarray(widths)


def window_charge(time, current, starts, stops):
    """Charge of current summed over the windows [starts[k], stops[k]].

    The running integral is taken by the trapezoidal rule over the simulator's own points, which
    is exact for currents of trapezoidal steps, so a point-to-point alternation of the current
    cancels instead of being rectified.
    """
    t, i = _arrays(time, current)
    if np.any(np.diff(t) <= 0):
        raise ValueError("time must increase")
    starts, stops = np.asarray(starts, dtype=float), np.asarray(stops, dtype=float)
    if starts.shape != stops.shape or starts.size == 0 or np.any(stops <= starts):
        raise ValueError("need windows that each end after they start")
    if starts.min() < t[0] or stops.max() > t[-1]:
        raise ValueError("a window lies outside the waveform")
    running = np.concatenate(([0.0], np.cumsum(np.diff(t) * (i[1:] + i[:-1]) / 2)))
    return float(np.sum(np.interp(stops, t, running) - np.interp(starts, t, running)))


def lif_interval(capacitance, conductance, charge, rate, threshold, dead_time):
    """Inter-spike interval of a leaky integrator fed a mean current charge * rate from rest."""
    v_inf = charge * rate / conductance
    if threshold >= v_inf:
        return float("inf")
    tau = capacitance / conductance
    return dead_time + tau * np.log(1.0 / (1.0 - threshold / v_inf))


def law_error_pct(measured, law):
    if not (np.isfinite(measured) and np.isfinite(law)) or law <= 0:
        raise ValueError("interval is not finite")
    return 100.0 * abs(measured / law - 1.0)


def loop_gain(v_driver, v_load, i_probe):
    """Loop gain from a voltage and a current injection at one break point.

    v_driver and v_load are the node voltages either side of the series
    probe in the voltage run; i_probe is the probe current from the load
    side to the driver side in the current run, with the unit current
    injected into the load side. T is positive at DC for negative feedback.
    """
    v_driver = np.asarray(v_driver, dtype=complex)
    v_load = np.asarray(v_load, dtype=complex)
    i_probe = np.asarray(i_probe, dtype=complex)
    t_voltage = -v_driver / v_load
    t_current = i_probe / (1.0 - i_probe)
    return (t_voltage * t_current - 1.0) / (t_voltage + t_current + 2.0)


def phase_margin(frequency, gain):
    """Phase margin and crossover frequency of a loop gain (negative feedback, T(0) > 0)."""
    f = np.asarray(frequency, dtype=float)
    g = np.asarray(gain, dtype=complex)
    if f.ndim != 1 or f.size < 3 or f.size != g.size or not np.all(np.isfinite(g)):
        raise ValueError("need matching frequency and gain series")
    if g[0].real <= 0 or abs(g[0]) <= 1:
        raise ValueError("loop gain at the lowest frequency is not a negative feedback above 1")
    magnitude = np.abs(g)
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise ValueError("loop gain never falls below 1")
    k = below[0]
    phase = np.unwrap(np.angle(g))
    x0, x1 = np.log(magnitude[k - 1]), np.log(magnitude[k])
    share = x0 / (x0 - x1)
    crossover = np.exp(np.log(f[k - 1]) + share * (np.log(f[k]) - np.log(f[k - 1])))
    angle = phase[k - 1] + share * (phase[k] - phase[k - 1])
    return 180.0 + np.degrees(angle), crossover


def settle_time(time, signal, final, band):
    """Time after which signal stays within band of final; fails if it ends outside."""
    t, x = _arrays(time, signal)
    outside = np.nonzero(np.abs(x - final) > band)[0]
    if outside.size == 0:
        return float(t[0])
    last = outside[-1]
    if last == len(t) - 1:
        raise ValueError("signal ends outside the band")
    return float(t[last + 1])


def code_error(taus):
    """Worst |tau(n) n / tau(1) - 1| over codes n = 2 up, from a mapping of n to tau."""
    if 1 not in taus or len(taus) < 2:
        raise ValueError("need code 1 and at least one more code")
    return max(abs(tau * units / taus[1] - 1) for units, tau in taus.items() if units != 1)


def drift(taus, reference=27):
    """Worst |tau(T) / tau(reference) - 1| from a mapping of temperature to tau."""
    if reference not in taus or len(taus) < 2:
        raise ValueError("need the reference temperature and at least one more")
    return max(abs(tau / taus[reference] - 1) for tau in taus.values())


def unit_ratio(v_top, v_rest, v_m, i_top, v_divider, i_divider, v_unit, i_unit, i_unit_rest=0.0,
               replica_units=8):
    """Conductance of one array unit against the replica's mean unit, from operating points.

    i_top is the vtop current with the servo locked (r_ref and divider), i_divider the vtop
    current with the replica off at v_divider across the divider, and i_unit the current of
    the unit at v_unit across it, less i_unit_rest at zero volts across.
    """
    figures = np.array([v_top, v_rest, v_m, i_top, v_divider, i_divider, v_unit, i_unit, i_unit_rest],
                       dtype=float)
    if not np.all(np.isfinite(figures)):
        raise ValueError("operating point holds a non-finite value")
    if v_divider <= 0 or i_divider <= 0 or not v_rest < v_m < v_top or v_unit <= 0:
        raise ValueError("operating point is not a locked replica")
    i_ref = i_top - (v_top - v_rest) * i_divider / v_divider
    i_unit = i_unit - i_unit_rest
    if not i_ref > 0 or not i_unit > 0:
        raise ValueError("replica or unit carries no current")
    g_replica = i_ref / (replica_units * (v_m - v_rest))
    return (i_unit / v_unit) / g_replica


def spread_shares(values, terms):
    """Least-squares split of the variance of values over named terms.

    values and each series in terms hold one number a sample. Returns a mapping of each
    term to (slope, share of the variance) and 'remainder' to (0, the unexplained share).
    Shares come from the fitted slopes, so they sum to one only for uncorrelated terms.
    """
    y = np.asarray(values, dtype=float)
    names = list(terms)
    if not names:
        raise ValueError("need at least one term")
    columns = _arrays(y, *(terms[name] for name in names), minimum=len(names) + 3)
    y = columns[0]
    x = np.column_stack(columns[1:])
    total = y.var()
    if not total > 0:
        raise ValueError("values do not vary")
    design = np.column_stack([np.ones(len(y)), x - x.mean(axis=0)])
    if np.linalg.matrix_rank(design) < design.shape[1]:
        raise ValueError("terms are constant or repeat one another")
    slopes = np.linalg.lstsq(design, y, rcond=None)[0][1:]
    shares = {name: (float(slope), float(slope ** 2 * x[:, k].var() / total))
              for k, (name, slope) in enumerate(zip(names, slopes))}
    residual = y - y.mean() - (x - x.mean(axis=0)) @ slopes
    shares["remainder"] = (0.0, float(residual.var() / total))
    return shares


def energy_per_spike(supply_energy, static_power, window, spikes):
    """Supply energy of a spiking window less the static power over it, per spike."""
    figures = np.array([supply_energy, static_power, window], dtype=float)
    if not np.all(np.isfinite(figures)) or not np.all(figures > 0):
        raise ValueError("energy, power and window must be positive")
    if spikes != int(spikes) or spikes < 1:
        raise ValueError("need a whole number of spikes, at least one")
    dynamic = supply_energy - static_power * window
    if not dynamic > 0:
        raise ValueError("the window draws no more than the static power")
    return dynamic / spikes


def leak_table(volts, amps, v_rest):
    """Large-signal conductance over a sweep from rest up, and the current out of the node at rest.

    Returns (volts above rest, conductance, current at rest). The conductance at rest itself is
    taken as that of the first point above it.
    """
    v, i = _arrays(volts, amps, minimum=3)
    above = v - v_rest
    if np.any(np.diff(above) <= 0):
        raise ValueError("sweep must rise")
    if above[0] > 1e-4 or above[0] < -1e-3:
        raise ValueError("sweep does not start at rest")
    i_rest = float(np.interp(0.0, above, i))
    span = above[above > 1e-4]
    if span.size < 2:
        raise ValueError("fewer than two points above rest")
    above, g = conductance_curve(v, i, v_rest, i_rest, low=span[0], high=span[-1])
    if np.any(g <= 0):
        raise ValueError("conductance above rest is not positive")
    return np.concatenate(([0.0], above)), np.concatenate(([g[0]], g)), i_rest


def pulse_charge(time, current, starts, stops, quiet_start, quiet_stop):
    """Mean charge of the pulses in windows [starts[k], stops[k]], above the quiet level.

    The level is the mean current over [quiet_start, quiet_stop], before the first pulse.
    """
    if not quiet_stop > quiet_start:
        raise ValueError("quiet window must end after it starts")
    level = window_charge(time, current, [quiet_start], [quiet_stop]) / (quiet_stop - quiet_start)
    spans = np.asarray(stops, dtype=float) - np.asarray(starts, dtype=float)
    total = window_charge(time, current, starts, stops) - level * spans.sum()
    return total / len(spans)


def decision_edge(spike, first_edge, period):
    """Falling clock edge whose latch decision the rising edge before spike registered."""
    k = math.floor((spike - first_edge) / period)
    if not math.isfinite(spike) or k < 1:
        raise ValueError("spike at %g s comes before the first rising edge" % spike)
    return first_edge + k * period - period / 2


def stray_events(time, mem_rst, spike, level, first_edge, period, window=2e-9):
    """Rises of spike or mem_rst that break the control logic's sequence.

    After release, spike and mem_rst rise together within window after a rising clock edge, and
    at no other time. Counts each rise of either that has no partner or lies off an edge.
    """
    resets = crossings(time, mem_rst, level)
    spikes = crossings(time, spike, level)
    stray = 0
    for own, other in ((resets, spikes), (spikes, resets)):
        for rise in own:
            paired = other.size and np.min(np.abs(other - rise)) <= window
            on_edge = (rise - first_edge) % period <= window
            if not (paired and on_edge):
                stray += 1
    return stray


def spike_offsets(measured, modelled, period):
    """Offset of each measured spike from the nearest modelled one, in clock periods.

    A spike that the other record lacks still counts, against its nearest neighbour.
    """
    measured = np.asarray(measured, dtype=float)
    modelled = np.asarray(modelled, dtype=float)
    if measured.size == 0 or modelled.size == 0:
        raise ValueError("both records need a spike")
    return np.min(np.abs(measured[:, None] - modelled[None, :]), axis=1) / period

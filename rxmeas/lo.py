from pathlib import Path

import numpy as np

from rxmeas import MeasurementError
from rxmeas.files import read_wrdata
from rxmeas.transient import window

# a switch is on below R_A and off above OFF_RATIO R_A
R_A = 225.0
OFF_RATIO = 4


def _periodic(time, values, frequency):
    count = window(time, [frequency])
    time = np.asarray(time[:count], dtype=float)
    step = (time[-1] - time[0]) / (count - 1)
    return time, np.asarray(values[:count], dtype=float), count * step


def crossings(time, values, level, span):
    """Rising and falling crossing times of a waveform repeated with period span."""
    t = np.append(time, time[0] + span)
    v = np.append(values, values[0])
    above = v > level
    edges = np.flatnonzero(above[:-1] != above[1:])
    fraction = (level - v[edges]) / (v[edges + 1] - v[edges])
    moments = t[edges] + fraction * (t[edges + 1] - t[edges])
    rising = above[edges + 1]
    return moments[rising], moments[~rising]


def _pulses(rises, falls, span):
    if falls[0] < rises[0]:
        falls = np.append(falls[1:], falls[0] + span)
    return rises, falls


def _levels(values):
    middle = (values.min() + values.max()) / 2
    return float(np.median(values[values < middle])), float(np.median(values[values >= middle]))


def lo_timing(time, gates, window_threshold, gap_threshold, f_lo):
    """Windows of a quad's four gates at window_threshold, gaps between adjacent phases at
    gap_threshold, and 20 to 80% edges, from whole LO periods."""
    if len(gates) != 4:
        raise MeasurementError(f"{len(gates)} gate waveforms, expected 4")
    if window_threshold < gap_threshold:
        raise MeasurementError(f"window threshold {window_threshold:g} V is below the gap threshold "
                               f"{gap_threshold:g} V")
    windows, gap_pulses, rise_times, fall_times = [], [], [], []
    for index, gate in enumerate(gates):
        t, v, span = _periodic(time, gate, f_lo)
        periods = round(span * f_lo)
        low, high = _levels(v) if np.ptp(v) > 0 else (v[0], v[0])
        for threshold in (window_threshold, gap_threshold):
            if not low < threshold < high:
                raise MeasurementError(
                    f"gate {index}: threshold {threshold:g} V outside its swing {low:g} to {high:g} V")

        edges = {}
        levels = (("window", window_threshold), ("gap", gap_threshold),
                  ("20", low + 0.2 * (high - low)), ("80", low + 0.8 * (high - low)))
        for name, level in levels:
            rises, falls = crossings(t, v, level, span)
            if len(rises) != periods:
                raise MeasurementError(f"gate {index}: {len(rises)} pulses at {level:g} V in {periods} LO periods")
            edges[name] = _pulses(rises, falls, span)
        windows.append(edges["window"][1] - edges["window"][0])
        gap_pulses.append(edges["gap"])

        rise_times.append(((edges["80"][0][:, None] - edges["20"][0][None, :]) % span).min(axis=1))
        fall_times.append(((edges["20"][1][None, :] - edges["80"][1][:, None]) % span).min(axis=1))

    gaps = []
    period = 1 / f_lo
    for index in range(4):
        rises, falls = gap_pulses[index]
        following = gap_pulses[(index + 1) % 4][0]
        delay = ((following[None, :] - rises[:, None]) % span).min(axis=1)
        if np.any(delay > period / 2):
            raise MeasurementError(f"gate {(index + 1) % 4} does not rise within half a period after gate {index}")
        gaps.append(rises + delay - falls)

    return {
        "windows": windows,
        "gaps": gaps,
        "rise_times": rise_times,
        "fall_times": fall_times,
        "window_min": min(float(w.min()) for w in windows),
        "window_max": max(float(w.max()) for w in windows),
        "gap_min": min(float(g.min()) for g in gaps),
        "edge_max": max(float(e.max()) for e in rise_times + fall_times),
    }


def _table(vg, g):
    vg = np.asarray(vg, dtype=float)
    g = np.asarray(g, dtype=float)
    order = np.argsort(vg)
    vg, g = vg[order], g[order]
    if vg.size < 2 or np.any(np.diff(vg) <= 0):
        raise MeasurementError("conductance table needs at least 2 distinct, unrepeated gate voltages")
    return vg, g


def _conductance(vg, g, voltage):
    voltage = np.asarray(voltage, dtype=float)
    if voltage.min() < vg[0] or voltage.max() > vg[-1]:
        raise MeasurementError(
            f"gate reaches {voltage.min():g} to {voltage.max():g} V, beyond the table's {vg[0]:g} to {vg[-1]:g} V")
    return np.interp(voltage, vg, g)


def effective_resistance(time, gate, vg, g, period):
    """Switch resistance averaged over a 25% LO waveform, 1 / (4 mean g(v_g(t)))."""
    vg, g = _table(vg, g)
    _, v, _ = _periodic(time, gate, 1 / period)
    conductance = 4 * float(np.mean(_conductance(vg, g, v)))
    if conductance <= 0:
        raise MeasurementError("switch never conducts over the gate waveform")
    return 1 / conductance


def held_resistance(vg, g, v_on):
    vg, g = _table(vg, g)
    conductance = float(_conductance(vg, g, [v_on])[0])
    if conductance <= 0:
        raise MeasurementError(f"switch does not conduct at {v_on:g} V")
    return 1 / conductance


def gate_for_resistance(vg, g, resistance):
    """Gate voltage from which a switch stays at or below resistance, read from its table of
    conductance against gate voltage, linear in conductance between the two points around it."""
    vg, g = _table(vg, g)
    if not (np.all(np.isfinite(vg)) and np.all(np.isfinite(g))):
        raise MeasurementError("conductance table holds a value that is not finite")
    target = 1 / resistance
    if g[-1] < target:
        raise MeasurementError(f"switch never reaches {resistance:g} ohm up to {vg[-1]:g} V")
    short = np.flatnonzero(g < target)
    if short.size == 0:
        raise MeasurementError(f"switch is at or below {resistance:g} ohm already at {vg[0]:g} V")
    k = short[-1]
    return float(vg[k] + (target - g[k]) * (vg[k + 1] - vg[k]) / (g[k + 1] - g[k]))


def switch_thresholds(vg, g):
    """V_on, where the switch passes R_a, and V_off, where it passes OFF_RATIO R_a."""
    return gate_for_resistance(vg, g, R_A), gate_for_resistance(vg, g, OFF_RATIO * R_A)


def quad_thresholds(directory):
    """Each quad's (v_on, v_off) from the sweep of its replica switch, thr_a.dat and thr_b.dat."""
    thresholds = {}
    for quad in "ab":
        table = read_wrdata(Path(directory) / f"thr_{quad}.dat", ["vg", "g"])
        thresholds[quad] = switch_thresholds(table["vg"], table["g"])
    return thresholds


def threshold_figures(thresholds):
    figures = {}
    for quad, (v_on, v_off) in thresholds.items():
        figures[f"v_on_{quad}"] = v_on
        figures[f"v_off_{quad}"] = v_off
    return figures


def _cyclic_charge(t, i, span):
    """Cumulative charge of a current repeated with period span, with the closing sample appended."""
    t = np.append(t, t[0] + span)
    i = np.append(i, i[0])
    charge = np.concatenate([[0.0], np.cumsum(np.diff(t) * (i[1:] + i[:-1]) / 2)])
    return t, charge


def _charge_between(t, charge, start, stop):
    """Charge from start to stop, both inside the window; a stop before start wraps around it."""
    begin = np.interp(start, t, charge)
    end = np.interp(stop, t, charge)
    return np.where(stop >= start, end - begin, charge[-1] - begin + end)


def _following(first, later, span):
    """For each moment in first, the next moment in later, unwrapped past the window's end."""
    index = np.searchsorted(later, first)
    return later[index % len(later)] + span * (index >= len(later))


def input_capacitance(time, source, current, f_lo):
    """Capacitance of an input driven by a pulse source through a resistor.

    For every edge of the source voltage, the charge that the source's current carries
    from the start of that edge to the start of the next one, divided by the source's
    swing: charge over swing, with whatever the input's Miller part draws after the edge.
    An edge starts where the straight line through its 20% and 80% points leaves the
    level it comes from. Returns the rising and falling edges' capacitances, one per
    period, as positive numbers."""
    if len(source) != len(time) or len(current) != len(time):
        raise MeasurementError("source, current and time columns differ in length")
    t, v, span = _periodic(time, source, f_lo)
    _, i, _ = _periodic(time, current, f_lo)
    periods = round(span * f_lo)
    if not np.all(np.isfinite(v)) or not np.all(np.isfinite(i)):
        raise MeasurementError("source voltage or current is not finite")
    if np.ptp(v) <= 0:
        raise MeasurementError("source voltage does not move")
    low, high = _levels(v)
    swing = high - low

    rises20, falls20 = crossings(t, v, low + 0.2 * swing, span)
    rises80, falls80 = crossings(t, v, low + 0.8 * swing, span)
    if not len(rises20) == len(falls20) == len(rises80) == len(falls80) == periods:
        raise MeasurementError(f"source has {len(rises20)} rising and {len(falls20)} falling edges "
                               f"in {periods} LO periods")
    rise_start = rises20 - (_following(rises20, rises80, span) - rises20) / 3
    fall_start = falls80 - (_following(falls80, falls20, span) - falls80) / 3

    # each edge runs until the next edge of the other sense
    grid, charge = _cyclic_charge(t - t[0], i, span)
    rise_start, fall_start = np.sort((rise_start - t[0]) % span), np.sort((fall_start - t[0]) % span)
    q_rise = _charge_between(grid, charge, rise_start, _following(rise_start, fall_start, span) % span)
    q_fall = _charge_between(grid, charge, fall_start, _following(fall_start, rise_start, span) % span)
    return np.abs(q_rise) / swing, np.abs(q_fall) / swing


def quad_timing_figures(time, quads, f_lo):
    """Window, gap and edge figures in ps of each quad, from {quad: (gates, v_on, v_off)}: the
    windows at v_on, the gaps at v_off."""
    figures = {}
    for quad, (gates, v_on, v_off) in quads.items():
        timing = lo_timing(time, gates, v_on, v_off, f_lo)
        for name in ("window_min", "window_max", "gap_min", "edge_max"):
            kind, extreme = name.split("_")
            figures[f"{kind}_{quad}_{extreme}_ps"] = 1e12 * timing[name]
    return figures


def lo_timing_figures(time, gates_a, gates_b, thresholds_a, thresholds_b, sources, currents, f_lo):
    """Windows, gaps and edges of both quads in ps, each at its (v_on, v_off), and each LO input's
    capacitance in fF."""
    if len(sources) != 4 or len(currents) != 4:
        raise MeasurementError(f"{len(sources)} clock sources and {len(currents)} currents, expected 4 each")
    figures = quad_timing_figures(time, {"a": (gates_a, *thresholds_a), "b": (gates_b, *thresholds_b)}, f_lo)
    figures["edge_max_ps"] = max(figures[f"edge_{quad}_max_ps"] for quad in "ab")
    figures["gap_min_ps"] = min(figures[f"gap_{quad}_min_ps"] for quad in "ab")
    # adjacent phases of neither quad conduct together
    figures["no_overlap"] = 1.0 if figures["gap_min_ps"] > 0 else 0.0

    largest = []
    for index, (source, current) in enumerate(zip(sources, currents)):
        rise, fall = input_capacitance(time, source, current, f_lo)
        largest.append(max(float(rise.max()), float(fall.max())))
        figures[f"lo_cin{index}_ff"] = 1e15 * largest[-1]
    figures["lo_cin_max_ff"] = 1e15 * max(largest)
    return figures

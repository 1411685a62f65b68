import math

import numpy as np
import skrf

from rxmeas import MeasurementError


def column(columns, name):
    if name not in columns:
        raise MeasurementError(f"no column {name}")
    return np.asarray(columns[name], dtype=float)


def constant(columns, name):
    values = column(columns, name)
    if np.ptp(values) > 1e-6 * max(abs(values.mean()), 1e-12):
        raise MeasurementError(f"column {name} is not constant")
    return float(values.mean())


def window(time, frequencies):
    """Number of leading samples that span whole periods of every frequency."""
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 8:
        raise MeasurementError("time column has fewer than 8 samples")
    step = (time[-1] - time[0]) / (time.size - 1)
    if step <= 0 or np.max(np.abs(np.diff(time) - step)) > 0.01 * step:
        raise MeasurementError("time grid is not uniform")

    # a closed window repeats its first sample at the end, so the last one is dropped
    for count in (time.size - 1, time.size):
        for frequency in frequencies:
            cycles = count * step * frequency
            if round(cycles) < 1 or abs(cycles - round(cycles)) > min(1e-3, 0.25 * step * frequency):
                break
        else:
            return count
    listed = ", ".join(f"{frequency:g}" for frequency in frequencies)
    raise MeasurementError(f"window of {(time.size - 1) * step:g} s is not whole periods of {listed} Hz")


def tone(time, values, frequency):
    """Complex amplitude A of a tone, values = |A| cos(2 pi f t + arg A) + dc."""
    count = window(time, [frequency])
    phase = 2 * math.pi * frequency * np.asarray(time[:count], dtype=float)
    basis = np.column_stack([np.ones(count), np.cos(phase), np.sin(phase)])
    (_, cosine, sine), *_ = np.linalg.lstsq(basis, np.asarray(values[:count], dtype=float), rcond=None)
    return complex(cosine, -sine)


def wrap_degrees(angle):
    wrapped = (angle + 180.0) % 360.0 - 180.0
    return 180.0 if wrapped == -180.0 else wrapped


def _db(amplitude, reference, what):
    if amplitude <= 0 or reference <= 0:
        raise MeasurementError(f"{what}: zero amplitude")
    return 20 * math.log10(amplitude / reference)


def conversion_gain(columns, f_if):
    time = column(columns, "time")
    emf = constant(columns, "emf")
    if emf <= 0:
        raise MeasurementError(f"source EMF amplitude {emf:g} V is not positive")

    i = tone(time, column(columns, "out_ip") - column(columns, "out_in"), f_if)
    q = tone(time, column(columns, "out_qp") - column(columns, "out_qn"), f_if)
    gain_i = _db(abs(i), emf / 2, "I output")
    gain_q = _db(abs(q), emf / 2, "Q output")
    return {
        "cg_i_db": gain_i,
        "cg_q_db": gain_q,
        "cg_db": min(gain_i, gain_q),
        "iq_phase_deg": wrap_degrees(math.degrees(np.angle(i) - np.angle(q))),
    }


def compression(small, large, f_if):
    gain_small = conversion_gain(small, f_if)
    gain_large = conversion_gain(large, f_if)
    branches = []
    for branch in ("i", "q"):
        before = gain_small[f"cg_{branch}_db"]
        after = gain_large[f"cg_{branch}_db"]
        branches.append((abs(before - after), before - after, before, after))

    # expansion counts as much as compression
    worst = max(branches)
    return {"gain_small_db": worst[2], "gain_large_db": worst[3], "compression_db": worst[0],
            "compression_signed_db": worst[1]}


def drift(time, values, tones):
    """Mean over the second half of the window less the mean over the first, with the tones removed."""
    count = window(time, tones)
    values = np.asarray(values, dtype=float)
    if values.shape != np.shape(time):
        raise MeasurementError(f"{values.size} values for {np.size(time)} time points")
    if not np.all(np.isfinite(values[:count])):
        raise MeasurementError("waveform holds a value that is not finite")
    time = np.asarray(time[:count], dtype=float)
    values = values[:count]

    # a half window holds half a period of f_if, so the tones are fitted with a ramp and taken out first
    columns = [np.ones(count), time - time.mean()]
    for frequency in tones:
        phase = 2 * math.pi * frequency * time
        columns += [np.cos(phase), np.sin(phase)]
    basis = np.column_stack(columns)
    coefficients, *_ = np.linalg.lstsq(basis, values, rcond=None)
    level = values - basis[:, 2:] @ coefficients[2:]

    half = count // 2
    return float(level[count - half:].mean() - level[:half].mean())


def dc_drift(runs, names, tones):
    """Drift in mV of each named column, the larger of the runs, and the largest of all as dc_drift_mv."""
    if not runs:
        raise MeasurementError("no run to read the drift from")
    figures = {}
    for name in names:
        drifts = [1e3 * drift(column(run, "time"), column(run, name), tones) for run in runs]
        figures[f"drift_{name}_mv"] = max(drifts, key=abs)
    figures["dc_drift_mv"] = max(abs(value) for value in figures.values())
    return figures


def available_power_dbm(emf, resistance=50.0):
    return 10 * math.log10(emf**2 / (8 * resistance) / 1e-3)


def reflection(time, port, reference, f_rf):
    incident = tone(time, reference, f_rf)
    if incident == 0:
        raise MeasurementError("reference node carries no tone at f_rf")
    gamma = (tone(time, port, f_rf) - incident) / incident
    if gamma == 0:
        raise MeasurementError("reflection is exactly zero, s11 has no finite dB value")
    network = skrf.Network(frequency=skrf.Frequency.from_f([f_rf], unit="Hz"), s=[[[gamma]]], z0=50)
    return {"gamma": gamma, "s11_db": float(network.s_db[0, 0, 0]), "z_in": complex(network.z[0, 0, 0])}


def admittance(time, voltage, current, f_rf):
    v = tone(time, voltage, f_rf)
    if v == 0:
        raise MeasurementError("node carries no tone at f_rf")
    return tone(time, current, f_rf) / v


def input_match(data, f_rf):
    """S11 at the port bridge and each half's admittance in mS, from the port, ref, s1, s2,
    is1 and is2 columns of one transient."""
    time = data["time"]
    figures = {"s11_db": reflection(time, data["port"], data["ref"], f_rf)["s11_db"]}
    for half in ("s1", "s2"):
        y = admittance(time, data[half], data["i" + half], f_rf)
        figures[f"y_{half}_re_ms"] = 1e3 * y.real
        figures[f"y_{half}_im_ms"] = 1e3 * y.imag
    return figures


def power(time, vdd, idd, iddlo, frequencies):
    count = window(time, frequencies)
    main = float(np.mean(vdd[:count] * idd[:count]))
    lo = float(np.mean(vdd[:count] * iddlo[:count]))

    # ngspice gives a source current as negative when drawn
    for name, value in (("idd", main), ("iddlo", lo)):
        if value < 0:
            raise MeasurementError(f"mean supply power of {name} is negative, expected positive when drawn")
    if main + lo <= 0:
        raise MeasurementError("supply draws no power")
    return {"power_mw": 1e3 * (main + lo), "power_lo_share": lo / (main + lo)}


def lo_stop(columns, period):
    """Highest gate and supply voltages from tread on, with the clocks stopped at tstop."""
    time = column(columns, "time")
    vdd = constant(columns, "vdd")
    start = constant(columns, "tread")
    stop = constant(columns, "tstop")
    if time.size < 2 or np.any(np.diff(time) <= 0):
        raise MeasurementError("time column is not increasing")
    if not time[0] <= start < stop - 10 * period or not stop + 10 * period < time[-1]:
        raise MeasurementError(f"read from {start:g} s and stop at {stop:g} s do not leave 10 LO periods "
                               f"on each side within {time[0]:g} to {time[-1]:g} s")
    read = time >= start
    running = read & (time < stop)
    stopped = time >= stop + period

    figures = {}
    for quad in ("a", "b"):
        gates = [column(columns, f"g{quad}{phase}") for phase in range(4)]
        for phase, gate in enumerate(gates):
            high = gate[running] > vdd / 2
            if high.all() or not high.any():
                raise MeasurementError(f"gate {quad}{phase} does not switch before the stop")
            if np.any(gate[stopped] > vdd / 2):
                raise MeasurementError(f"gate {quad}{phase} still switches after the stop")
        figures[f"vmax_g{quad}"] = max(float(gate[read].max()) for gate in gates)
    rail = column(columns, "rail")
    rail_lo = column(columns, "rail_lo")
    figures["vmax_vdd"] = float(rail[read].max())
    figures["vmax_lo"] = float(rail_lo[read].max())
    figures["ring_lo_mv"] = 1e3 * (float(rail_lo[time >= stop].max()) - vdd)
    figures["overshoot_mv"] = 1e3 * (max(figures[name] for name in ("vmax_ga", "vmax_gb", "vmax_vdd", "vmax_lo"))
                                     - vdd)
    return figures

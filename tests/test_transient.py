import math

import numpy as np
import pytest
from conftest import trapezoid

from rxmeas import MeasurementError
from rxmeas.transient import (admittance, available_power_dbm, compression, conversion_gain, dc_drift, drift,
                              lo_stop, power, reflection, tone, window, wrap_degrees)

F_IF = 10e6
F_RF = 2.45e9
TIME = np.arange(0, 100e-9 + 0.5e-12, 1e-12)


def cosine(amplitude, phase_deg, frequency, time=TIME):
    return amplitude * np.cos(2 * np.pi * frequency * time + math.radians(phase_deg))


def outputs(gain_i_db, gain_q_db, emf=0.02, phase_i=30.0, phase_q=-60.0):
    half = emf / 2
    i = cosine(half * 10 ** (gain_i_db / 20), phase_i, F_IF)
    q = cosine(half * 10 ** (gain_q_db / 20), phase_q, F_IF)
    ripple = cosine(0.05, 10.0, 2.44e9) + cosine(0.02, 0.0, 3 * F_IF)
    return {"time": TIME, "out_ip": 0.8 + i / 2 + ripple, "out_in": 0.8 - i / 2 + ripple,
            "out_qp": 0.7 + q / 2, "out_qn": 0.7 - q / 2, "emf": np.full(TIME.size, emf)}


def test_tone_amplitude_and_phase_among_other_tones():
    values = 0.3 + cosine(0.25, 40.0, F_IF) + cosine(1.0, 0.0, 2 * F_IF) + cosine(0.5, 70.0, F_RF)
    amplitude = tone(TIME, values, F_IF)
    assert abs(amplitude) == pytest.approx(0.25, rel=1e-9)
    assert math.degrees(np.angle(amplitude)) == pytest.approx(40.0, abs=1e-6)

    negative = tone(TIME, cosine(0.25, -40.0, F_IF), F_IF)
    assert math.degrees(np.angle(negative)) == pytest.approx(-40.0, abs=1e-6)


def test_tone_on_open_window():
    time = TIME[:-1]
    assert window(time, [F_IF]) == time.size
    assert window(TIME, [F_IF]) == TIME.size - 1
    assert tone(time, cosine(2.0, 0.0, F_IF, time), F_IF) == pytest.approx(2.0)


def test_window_rejects_partial_periods_and_uneven_grid():
    with pytest.raises(MeasurementError, match="whole periods"):
        tone(TIME[:-1000], cosine(1.0, 0.0, F_IF, TIME[:-1000]), F_IF)
    uneven = TIME.copy()
    uneven[10] += 0.3e-12
    with pytest.raises(MeasurementError, match="not uniform"):
        window(uneven, [F_IF])


def test_conversion_gain_and_iq_phase():
    result = conversion_gain(outputs(22.0, 21.0), F_IF)
    assert result["cg_i_db"] == pytest.approx(22.0, abs=1e-6)
    assert result["cg_q_db"] == pytest.approx(21.0, abs=1e-6)
    assert result["cg_db"] == pytest.approx(21.0, abs=1e-6)
    assert result["iq_phase_deg"] == pytest.approx(90.0, abs=1e-6)


def test_conversion_gain_picks_weaker_in_either_order():
    assert conversion_gain(outputs(20.5, 23.0), F_IF)["cg_db"] == pytest.approx(20.5, abs=1e-6)
    assert conversion_gain(outputs(23.0, 20.5), F_IF)["cg_db"] == pytest.approx(20.5, abs=1e-6)


def test_iq_phase_sign_and_wrap():
    lagging = conversion_gain(outputs(20, 20, phase_i=-60, phase_q=30), F_IF)
    assert lagging["iq_phase_deg"] == pytest.approx(-90, abs=1e-6)
    wrapped = conversion_gain(outputs(20, 20, phase_i=170, phase_q=-100), F_IF)
    assert wrapped["iq_phase_deg"] == pytest.approx(-90, abs=1e-6)
    assert wrap_degrees(-180.0) == 180.0
    assert wrap_degrees(540.0) == 180.0
    assert wrap_degrees(-190.0) == pytest.approx(170.0)


def test_conversion_gain_bad_inputs():
    data = outputs(20, 20)
    data["emf"] = np.linspace(0.01, 0.02, TIME.size)
    with pytest.raises(MeasurementError, match="not constant"):
        conversion_gain(data, F_IF)

    data = outputs(20, 20)
    data["out_qn"] = data["out_qp"]
    with pytest.raises(MeasurementError, match="zero amplitude"):
        conversion_gain(data, F_IF)

    data = outputs(20, 20)
    del data["out_in"]
    with pytest.raises(MeasurementError, match="no column out_in"):
        conversion_gain(data, F_IF)


@pytest.mark.parametrize("small_i, small_q, large_i, large_q, size, signed", [
    (22.0, 21.0, 21.2, 20.7, 0.8, 0.8),
    (21.0, 22.0, 20.7, 21.2, 0.8, 0.8),
    (22.0, 21.0, 22.6, 21.2, 0.6, -0.6),
    (21.0, 22.0, 21.2, 22.6, 0.6, -0.6),
    (22.0, 21.0, 21.7, 21.5, 0.5, -0.5),
    (21.0, 22.0, 21.5, 21.7, 0.5, -0.5),
    (22.0, 21.0, 22.3, 20.5, 0.5, 0.5),
])
def test_compression_is_the_larger_gain_change_of_i_and_q(small_i, small_q, large_i, large_q, size, signed):
    result = compression(outputs(small_i, small_q, emf=0.0002), outputs(large_i, large_q), F_IF)
    assert result["compression_db"] == pytest.approx(size, abs=1e-6)
    assert result["compression_signed_db"] == pytest.approx(signed, abs=1e-6)
    assert result["gain_small_db"] - result["gain_large_db"] == pytest.approx(signed, abs=1e-6)


def test_available_power():
    assert available_power_dbm(0.02) == pytest.approx(-30.0, abs=1e-9)
    assert available_power_dbm(0.0002) == pytest.approx(-70.0, abs=1e-9)


def bridge(resistance, emf=0.02):
    port = cosine(emf * resistance / (resistance + 50), 25.0, F_RF)
    reference = cosine(emf / 2, 25.0, F_RF)
    return port + cosine(0.1, 0.0, F_IF), reference


@pytest.mark.parametrize("resistance, gamma", [(100.0, 1 / 3), (25.0, -1 / 3), (50.0 * 3, 0.5)])
def test_s11_of_resistive_load(resistance, gamma):
    result = reflection(TIME, *bridge(resistance), F_RF)
    assert result["gamma"] == pytest.approx(gamma, abs=1e-9)
    assert result["s11_db"] == pytest.approx(20 * math.log10(abs(gamma)), abs=1e-6)
    assert result["z_in"] == pytest.approx(resistance, rel=1e-6)


def test_s11_of_100_ohm_is_minus_9_54_db():
    assert reflection(TIME, *bridge(100.0), F_RF)["s11_db"] == pytest.approx(-9.542, abs=1e-3)


def test_s11_without_reference_fails():
    port, _ = bridge(100.0)
    with pytest.raises(MeasurementError, match="reference"):
        reflection(TIME, port, np.zeros(TIME.size), F_RF)


def test_admittance():
    y = (2.0 - 1.5j) * 1e-3
    voltage = cosine(0.01, 15.0, F_RF)
    current = cosine(0.01 * abs(y), 15.0 + math.degrees(np.angle(y)), F_RF)
    assert admittance(TIME, voltage, current, F_RF) == pytest.approx(y, rel=1e-9)
    assert admittance(TIME, current, voltage, F_RF) == pytest.approx(1 / y, rel=1e-9)


def test_power_and_lo_share():
    vdd = np.full(TIME.size, 1.8)
    idd = 1e-3 + cosine(0.5e-3, 0.0, F_IF)
    iddlo = 9e-3 + cosine(20e-3, 0.0, 2.44e9)
    result = power(TIME, vdd, idd, iddlo, [2.44e9, F_IF])
    assert result["power_mw"] == pytest.approx(18.0, rel=1e-9)
    assert result["power_lo_share"] == pytest.approx(0.9, rel=1e-9)

    swapped = power(TIME, vdd, iddlo, idd, [2.44e9, F_IF])
    assert swapped["power_lo_share"] == pytest.approx(0.1, rel=1e-9)


def test_power_with_drawn_current_negative_fails():
    vdd = np.full(TIME.size, 1.8)
    with pytest.raises(MeasurementError, match="iddlo"):
        power(TIME, vdd, np.full(TIME.size, 1e-3), np.full(TIME.size, -9e-3), [F_IF])


def levels(slope, dc=0.6, time=TIME):
    """A DC level ramping at slope V/s under the IF tone, its harmonics and LO ripple."""
    return (dc + slope * time + cosine(0.01, 90.0, F_IF, time) + cosine(0.002, 30.0, 3 * F_IF, time)
            + cosine(0.002, 0.0, 2.44e9, time))


@pytest.mark.parametrize("slope, expected", [(2e4, 1e-3), (-2e4, -1e-3), (-8e3, -0.4e-3), (0.0, 0.0)])
def test_drift_of_a_ramp_under_tones(slope, expected):
    # the window is the first 100 ns, so its halves are 50 ns apart
    assert drift(TIME, levels(slope), [F_IF, 2 * F_IF, 3 * F_IF]) == pytest.approx(expected, abs=1e-6)


def test_drift_needs_the_tone_taken_out():
    # without the IF tone removed, half a period of it reads as 4 A / pi
    flat = 0.6 + cosine(0.01, 90.0, F_IF)
    assert drift(TIME, flat, [F_IF]) == pytest.approx(0.0, abs=1e-9)
    assert drift(TIME, flat, [2 * F_IF]) == pytest.approx(4 * 0.01 / math.pi, rel=1e-3)


def test_drift_bad_inputs():
    values = levels(2e4)
    values[500] = math.nan
    with pytest.raises(MeasurementError, match="not finite"):
        drift(TIME, values, [F_IF])
    with pytest.raises(MeasurementError, match="values for"):
        drift(TIME, levels(2e4)[:-5], [F_IF])
    with pytest.raises(MeasurementError, match="whole periods"):
        drift(TIME[:-1000], levels(2e4, time=TIME[:-1000]), [F_IF])


def run(**slopes):
    return {"time": TIME, **{name: levels(slope) for name, slope in slopes.items()}}


def test_dc_drift_names_each_level_and_the_largest():
    result = dc_drift([run(vbp=-4e3, z=6e3)], ["vbp", "z"], [F_IF, 3 * F_IF])
    assert list(result) == ["drift_vbp_mv", "drift_z_mv", "dc_drift_mv"]
    assert result == pytest.approx({"drift_vbp_mv": -0.2, "drift_z_mv": 0.3, "dc_drift_mv": 0.3}, abs=1e-3)

    result = dc_drift([run(vbp=-8e3, z=6e3)], ["vbp", "z"], [F_IF, 3 * F_IF])
    assert result["dc_drift_mv"] == pytest.approx(0.4, abs=1e-3)


def test_dc_drift_takes_the_larger_run_in_either_order():
    small, large = run(vb2=2e3), run(vb2=-6e3)
    for runs in ([small, large], [large, small]):
        result = dc_drift(runs, ["vb2"], [F_IF, 3 * F_IF])
        assert result["drift_vb2_mv"] == pytest.approx(-0.3, abs=1e-3)
        assert result["dc_drift_mv"] == pytest.approx(0.3, abs=1e-3)


def test_dc_drift_without_a_level_fails():
    with pytest.raises(MeasurementError, match="no column x2"):
        dc_drift([run(x1=0.0)], ["x1", "x2"], [F_IF])
    with pytest.raises(MeasurementError, match="no run"):
        dc_drift([], ["x1"], [F_IF])


PS = 1e-12
STOP_TIME = np.arange(0, 40e-9 + 0.5 * PS, 2 * PS)


def stopped_clock(peaks_a=(1.8,) * 4, peaks_b=(1.8,) * 4, rail_peak=1.8, lo_peak=1.8, lo_ring=1.8):
    """Four-phase gates at 1 GHz stopped low at 20 ns, read from 5 ns, with chosen peaks."""
    time = STOP_TIME
    running = time < 20e-9
    columns = {"time": time}
    for quad, peaks in (("a", peaks_a), ("b", peaks_b)):
        for phase, peak in enumerate(peaks):
            gate = trapezoid(time, 1e-9, (30 + 250 * phase) * PS, 20 * PS, 200 * PS, 40 * PS, high=1.8) * running
            # a single taller pulse in the middle of the run, and a spike before the read window
            tall = (time >= 10e-9) & (time < 11e-9)
            gate[tall] *= peak / 1.8
            gate[(time > 1e-9) & (time < 1.1e-9)] = 2.5
            columns[f"g{quad}{phase}"] = gate
    rail = np.full(time.size, 1.8)
    rail[(time > 12e-9) & (time < 12.2e-9)] = rail_peak
    rail[time < 2e-9] = 2.4
    rail_lo = np.full(time.size, 1.78)
    rail_lo[(time > 14e-9) & (time < 14.2e-9)] = lo_peak
    rail_lo[(time > 22e-9) & (time < 22.5e-9)] = lo_ring
    rail_lo[time < 2e-9] = 2.4
    columns.update({"rail": rail, "rail_lo": rail_lo, "vdd": np.full(time.size, 1.8),
                    "tread": np.full(time.size, 5e-9), "tstop": np.full(time.size, 20e-9)})
    return columns


def test_lo_stop_peaks_from_the_read_start():
    result = lo_stop(stopped_clock(peaks_a=(1.8, 1.8, 1.9, 1.8), peaks_b=(1.8, 1.85, 1.8, 1.8), rail_peak=1.83,
                                   lo_ring=1.84), 1e-9)
    expected = {"vmax_ga": 1.9, "vmax_gb": 1.85, "vmax_vdd": 1.83, "vmax_lo": 1.84, "ring_lo_mv": 40.0,
                "overshoot_mv": 100.0}
    assert list(result) == list(expected)
    assert result == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("case, name, overshoot", [
    ({"peaks_b": (1.8, 1.8, 1.8, 1.95)}, "vmax_gb", 150.0),
    ({"peaks_a": (1.87, 1.8, 1.8, 1.8)}, "vmax_ga", 70.0),
    ({"rail_peak": 1.86}, "vmax_vdd", 60.0),
    ({"lo_peak": 1.9, "lo_ring": 1.82}, "vmax_lo", 100.0),
    ({"lo_ring": 1.92}, "vmax_lo", 120.0),
])
def test_lo_stop_overshoot_is_the_highest_of_the_four(case, name, overshoot):
    result = lo_stop(stopped_clock(**case), 1e-9)
    assert result["overshoot_mv"] == pytest.approx(overshoot, abs=1e-9)
    assert result[name] == pytest.approx(1.8 + overshoot / 1e3, abs=1e-12)


def test_lo_stop_ring_is_read_after_the_stop_alone():
    result = lo_stop(stopped_clock(lo_peak=1.9, lo_ring=1.81), 1e-9)
    assert result["ring_lo_mv"] == pytest.approx(10.0, abs=1e-9)
    assert result["vmax_lo"] == pytest.approx(1.9, abs=1e-12)


def test_lo_stop_bad_inputs_fail():
    columns = stopped_clock()
    columns["gb2"] = np.where(STOP_TIME > 30e-9, 1.8, columns["gb2"])
    with pytest.raises(MeasurementError, match="gate b2 still switches"):
        lo_stop(columns, 1e-9)

    columns = stopped_clock()
    columns["ga1"] = np.zeros(STOP_TIME.size)
    with pytest.raises(MeasurementError, match="gate a1 does not switch"):
        lo_stop(columns, 1e-9)

    columns = stopped_clock()
    columns["tstop"] = np.full(STOP_TIME.size, 35e-9)
    with pytest.raises(MeasurementError, match="10 LO periods"):
        lo_stop(columns, 1e-9)

    columns = stopped_clock()
    columns["time"] = columns["time"].copy()
    columns["time"][100] = columns["time"][99]
    with pytest.raises(MeasurementError, match="not increasing"):
        lo_stop(columns, 1e-9)

    columns = stopped_clock()
    del columns["rail_lo"]
    with pytest.raises(MeasurementError, match="no column rail_lo"):
        lo_stop(columns, 1e-9)

import numpy as np
import pytest
from conftest import trapezoid

from rxmeas import MeasurementError
from rxmeas.lo import effective_resistance, gate_for_resistance, held_resistance, lo_timing, switch_thresholds

F_LO = 1e9
PERIOD = 1e-9
PS = 1e-12
TIME = np.arange(0, 4e-9 + 0.5 * PS, PS)


def quad(tops=(200, 200, 200, 200), rise=20, fall=40, time=TIME):
    return [trapezoid(time, PERIOD, (30 + 250 * phase) * PS, rise * PS, top * PS, fall * PS)
            for phase, top in enumerate(tops)]


def test_windows_gaps_and_edges_at_half_swing():
    timing = lo_timing(TIME, quad(), 0.9, 0.9, F_LO)
    for phase in range(4):
        assert timing["windows"][phase] == pytest.approx([230 * PS] * 4, abs=1e-3 * PS)
        assert timing["gaps"][phase] == pytest.approx([20 * PS] * 4, abs=1e-3 * PS)
        assert timing["rise_times"][phase] == pytest.approx([12 * PS] * 4, abs=1e-3 * PS)
        assert timing["fall_times"][phase] == pytest.approx([24 * PS] * 4, abs=1e-3 * PS)
    assert timing["edge_max"] == pytest.approx(24 * PS, abs=1e-3 * PS)


def test_swapped_edges_are_told_apart():
    timing = lo_timing(TIME, quad(rise=40, fall=20), 0.9, 0.9, F_LO)
    assert timing["rise_times"][0] == pytest.approx([24 * PS] * 4, abs=1e-3 * PS)
    assert timing["fall_times"][0] == pytest.approx([12 * PS] * 4, abs=1e-3 * PS)


def test_low_threshold_widens_window():
    timing = lo_timing(TIME, quad(), 0.45, 0.45, F_LO)
    assert timing["window_min"] == pytest.approx(245 * PS, abs=1e-3 * PS)
    assert timing["gap_min"] == pytest.approx(5 * PS, abs=1e-3 * PS)


def test_window_and_gap_read_at_their_own_thresholds():
    # at a fraction f of the swing the window is 260 - 60 f ps and the gap -10 + 60 f ps
    timing = lo_timing(TIME, quad(), 1.2, 0.45, F_LO)
    assert timing["window_min"] == pytest.approx(220 * PS, abs=1e-3 * PS)
    assert timing["window_max"] == pytest.approx(220 * PS, abs=1e-3 * PS)
    assert timing["gap_min"] == pytest.approx(5 * PS, abs=1e-3 * PS)
    assert timing["edge_max"] == pytest.approx(24 * PS, abs=1e-3 * PS)


def test_gap_threshold_above_window_threshold_fails():
    with pytest.raises(MeasurementError, match="below the gap threshold"):
        lo_timing(TIME, quad(), 0.45, 1.2, F_LO)


def test_overlap_gives_negative_gap():
    timing = lo_timing(TIME, quad(tops=(260, 260, 260, 260)), 0.9, 0.9, F_LO)
    assert timing["window_max"] == pytest.approx(290 * PS, abs=1e-3 * PS)
    assert timing["gap_min"] == pytest.approx(-40 * PS, abs=1e-3 * PS)


@pytest.mark.parametrize("tops", [(180, 200, 200, 200), (200, 200, 180, 200)])
def test_window_min_and_max_in_either_order(tops):
    timing = lo_timing(TIME, quad(tops), 0.9, 0.9, F_LO)
    assert timing["window_min"] == pytest.approx(210 * PS, abs=1e-3 * PS)
    assert timing["window_max"] == pytest.approx(230 * PS, abs=1e-3 * PS)


@pytest.mark.parametrize("tops", [(200, 215, 200, 200), (200, 200, 200, 215)])
def test_gap_min_in_either_order_and_across_wrap(tops):
    assert lo_timing(TIME, quad(tops), 0.9, 0.9, F_LO)["gap_min"] == pytest.approx(5 * PS, abs=1e-3 * PS)


def test_edge_max_in_either_order():
    gates = quad()
    gates[1] = trapezoid(TIME, PERIOD, 280 * PS, 50 * PS, 200 * PS, 40 * PS)
    assert lo_timing(TIME, gates, 0.9, 0.9, F_LO)["edge_max"] == pytest.approx(30 * PS, abs=1e-3 * PS)
    gates = quad()
    gates[3] = trapezoid(TIME, PERIOD, 780 * PS, 20 * PS, 200 * PS, 50 * PS)
    assert lo_timing(TIME, gates, 0.9, 0.9, F_LO)["edge_max"] == pytest.approx(30 * PS, abs=1e-3 * PS)


def test_bad_gates_fail():
    with pytest.raises(MeasurementError, match="outside its swing"):
        lo_timing(TIME, quad(), 1.9, 1.9, F_LO)
    with pytest.raises(MeasurementError, match="threshold 1.9 V outside"):
        lo_timing(TIME, quad(), 1.9, 0.9, F_LO)
    with pytest.raises(MeasurementError, match="threshold -0.1 V outside"):
        lo_timing(TIME, quad(), 0.9, -0.1, F_LO)
    with pytest.raises(MeasurementError, match="does not rise"):
        lo_timing(TIME, quad()[::-1], 0.9, 0.9, F_LO)
    with pytest.raises(MeasurementError, match="expected 4"):
        lo_timing(TIME, quad()[:3], 0.9, 0.9, F_LO)

    gates = quad()
    gates[2] = np.where(TIME < 1e-9, 0.0, gates[2])
    with pytest.raises(MeasurementError, match="3 pulses .* in 4 LO periods"):
        lo_timing(TIME, gates, 0.9, 0.9, F_LO)


# g = 0.02 S/V above 0.6 V, so 24 mS at 1.8 V
TABLE_VG = np.concatenate([np.linspace(-0.2, 0.6, 9), np.linspace(0.6, 2.0, 15)[1:]])
TABLE_G = 0.02 * np.clip(TABLE_VG - 0.6, 0, None)


def test_held_resistance():
    assert held_resistance(TABLE_VG, TABLE_G, 1.8) == pytest.approx(1 / 0.024, rel=1e-9)
    assert held_resistance(TABLE_VG[::-1], TABLE_G[::-1], 1.8) == pytest.approx(1 / 0.024, rel=1e-9)


def test_effective_resistance_of_trapezoid():
    time = np.arange(0, 2e-9 + 0.25 * PS, 0.5 * PS)
    gate = quad(time=time)[0]

    # 24 mS for 200 ps of top and 2/3 of each edge at half its value: (4/1 ns) 24 mS 220 ps
    expected = 1 / (4 / 1000 * 0.024 * 220)
    assert effective_resistance(time, gate, TABLE_VG, TABLE_G, PERIOD) == pytest.approx(expected, rel=1e-4)


def test_effective_resistance_bad_inputs():
    gate = quad()[0]
    with pytest.raises(MeasurementError, match="beyond the table"):
        effective_resistance(TIME, gate + 0.5, TABLE_VG, TABLE_G, PERIOD)
    with pytest.raises(MeasurementError, match="never conducts"):
        effective_resistance(TIME, gate * 0.3, TABLE_VG, TABLE_G, PERIOD)
    with pytest.raises(MeasurementError, match="unrepeated"):
        effective_resistance(TIME, gate, np.append(TABLE_VG, 1.0), np.append(TABLE_G, 0.008), PERIOD)
    with pytest.raises(MeasurementError, match="whole periods"):
        effective_resistance(TIME[:-300], gate[:-300], TABLE_VG, TABLE_G, PERIOD)
    with pytest.raises(MeasurementError, match="does not conduct"):
        held_resistance(TABLE_VG, TABLE_G, 0.5)


def test_switch_thresholds_of_known_table():
    # 1/225 S at 0.6 + 0.2222 V, 1/900 S at 0.6 + 0.0556 V
    v_on, v_off = switch_thresholds(TABLE_VG, TABLE_G)
    assert v_on == pytest.approx(0.6 + 1 / 225 / 0.02, abs=1e-9)
    assert v_off == pytest.approx(0.6 + 1 / 900 / 0.02, abs=1e-9)
    assert switch_thresholds(TABLE_VG[::-1], TABLE_G[::-1]) == pytest.approx((v_on, v_off), abs=1e-9)


def test_threshold_interpolates_in_conductance():
    vg = np.array([0.0, 0.5, 1.0])
    g = np.array([0.0, 1 / 1200, 1 / 300])
    # a ninth of the way in conductance from 0.5 to 1.0 V, a third of the way in resistance
    assert gate_for_resistance(vg, g, 900) == pytest.approx(0.5 + 0.5 / 9, abs=1e-9)


def test_threshold_is_the_last_crossing():
    # a spurious point at 0.2 V conducts more than 1/900 S before the switch turns on
    vg = np.array([0.0, 0.2, 0.4, 0.6, 0.8, 1.0])
    g = np.array([0.0, 2 / 900, 0.0, 0.5 / 900, 1.5 / 900, 3 / 900])
    assert gate_for_resistance(vg, g, 900) == pytest.approx(0.7, abs=1e-9)


def test_thresholds_out_of_the_table_fail():
    with pytest.raises(MeasurementError, match="never reaches 225 ohm"):
        switch_thresholds(TABLE_VG, 0.1 * TABLE_G)
    weak = np.where(TABLE_VG > 1.5, 1 / 300, 0.0)
    with pytest.raises(MeasurementError, match="never reaches 225 ohm"):
        switch_thresholds(TABLE_VG, weak)
    with pytest.raises(MeasurementError, match="already at"):
        switch_thresholds(TABLE_VG[TABLE_VG >= 0.8], TABLE_G[TABLE_VG >= 0.8])
    with pytest.raises(MeasurementError, match="at or below 900 ohm already"):
        gate_for_resistance(TABLE_VG[TABLE_VG >= 0.7], TABLE_G[TABLE_VG >= 0.7], 900)


def test_thresholds_of_garbled_tables_fail():
    with pytest.raises(MeasurementError, match="not finite"):
        switch_thresholds(TABLE_VG, np.where(TABLE_VG > 1.0, np.nan, TABLE_G))
    with pytest.raises(MeasurementError, match="unrepeated"):
        switch_thresholds(np.append(TABLE_VG, 1.0), np.append(TABLE_G, 0.008))
    with pytest.raises(MeasurementError, match="at least 2"):
        switch_thresholds(TABLE_VG[:1], TABLE_G[:1])

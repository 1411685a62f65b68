import numpy as np
import pytest
from conftest import figures, run_post, trapezoid, write_wrdata

from rxmeas import MeasurementError
from rxmeas.lo import input_capacitance, lo_timing_figures

F_LO = 1e9
PERIOD = 1e-9
PS = 1e-12
FF = 1e-15
VDD = 1.8
TIME = np.arange(0, 4e-9 + 0.25 * PS, 0.5 * PS)
ENVIRONMENT = {"SIGNOFF_F_LO": F_LO, "SIGNOFF_VDD": VDD}


def bump(time, start, width, charge):
    """Periodic triangular current pulse of the given charge, starting at start."""
    shape = trapezoid(time, PERIOD, start, width / 2, 0.0, width / 2, high=1.0)
    return charge * shape / (width / 2)


def ramp_current(time, start, width, tau=2 * PS):
    """Current into 1 F through a resistor of time constant tau from a 1 V ramp of the given width,
    repeated every period: it settles towards 1/width during the ramp and decays after it."""
    x = (time - start) % PERIOD
    during = (1 - np.exp(-np.minimum(x, width) / tau)) / width
    return np.where(x < width, during, during * np.exp(-(x - width) / tau))


def clock(delay, capacitance=15 * FF, miller_rise=3 * FF, miller_fall=1 * FF, time=TIME):
    """A 20 ps edge pulse source and the current it delivers into capacitance through a resistor,
    plus a Miller charge that arrives after each edge, negative when delivered as ngspice prints it."""
    source = trapezoid(time, PERIOD, delay * PS, 20 * PS, 230 * PS, 20 * PS, high=VDD)
    current = capacitance * VDD * (ramp_current(time, delay * PS, 20 * PS)
                                   - ramp_current(time, (delay + 250) * PS, 20 * PS))
    current = current + bump(time, (delay + 25) * PS, 40 * PS, miller_rise * VDD)
    current = current - bump(time, (delay + 275) * PS, 40 * PS, miller_fall * VDD)
    return source, -current


def gates(tops, high=VDD, time=TIME):
    return [trapezoid(time, PERIOD, (30 + 250 * phase) * PS, 20 * PS, top * PS, 40 * PS, high=high)
            for phase, top in enumerate(tops)]


@pytest.mark.parametrize("delay", [100, 700, 990])
def test_input_capacitance_of_known_edges(delay):
    # the window starts low before the pulse, inside the pulse, or on its falling edge
    source, current = clock(delay)
    rise, fall = input_capacitance(TIME, source, current, F_LO)
    assert rise / FF == pytest.approx([18.0] * 4, abs=0.02)
    assert fall / FF == pytest.approx([16.0] * 4, abs=0.02)


def test_input_capacitance_sign_and_larger_falling_edge():
    source, current = clock(100, miller_rise=0.5 * FF, miller_fall=4 * FF)
    rise, fall = input_capacitance(TIME, source, -current, F_LO)
    assert rise / FF == pytest.approx([15.5] * 4, abs=0.02)
    assert fall / FF == pytest.approx([19.0] * 4, abs=0.02)


def test_input_capacitance_of_garbled_inputs():
    source, current = clock(100)
    with pytest.raises(MeasurementError, match="differ in length"):
        input_capacitance(TIME, source, current[:-1], F_LO)
    with pytest.raises(MeasurementError, match="not finite"):
        input_capacitance(TIME, source, np.where(TIME > 2e-9, np.nan, current), F_LO)
    with pytest.raises(MeasurementError, match="does not move"):
        input_capacitance(TIME, np.full(TIME.size, VDD), current, F_LO)
    with pytest.raises(MeasurementError, match="3 rising and 3 falling edges in 4 LO periods"):
        input_capacitance(TIME, np.where(TIME < 1e-9, 0.0, source), current, F_LO)
    with pytest.raises(MeasurementError, match="whole periods"):
        input_capacitance(TIME[:-300], source[:-300], current[:-300], F_LO)


def test_figures_of_known_trapezoids():
    sources, currents = zip(*(clock(30 + 250 * phase, capacitance=(15 + phase) * FF) for phase in range(4)))
    result = lo_timing_figures(TIME, gates((200,) * 4), gates((180,) * 4), (0.55 * VDD, 0.3 * VDD),
                               (0.5 * VDD, 0.25 * VDD), sources, currents, F_LO)
    # at a fraction f of the swing the window is 60 + top - 60 f ps and the gap 190 - top + 60 f ps:
    # quad A's window at 55% and gap at 30%, quad B's at 50% and 25%
    expected = {"window_a_min_ps": 227.0, "window_a_max_ps": 227.0, "gap_a_min_ps": 8.0, "edge_a_max_ps": 24.0,
                "window_b_min_ps": 210.0, "window_b_max_ps": 210.0, "gap_b_min_ps": 25.0, "edge_b_max_ps": 24.0,
                "edge_max_ps": 24.0, "gap_min_ps": 8.0, "no_overlap": 1.0,
                "lo_cin0_ff": 18.0, "lo_cin1_ff": 19.0, "lo_cin2_ff": 20.0, "lo_cin3_ff": 21.0, "lo_cin_max_ff": 21.0}
    assert list(result) == list(expected)
    assert result == pytest.approx(expected, abs=0.05)


@pytest.mark.parametrize("quad", ["a", "b"])
def test_overlap_in_either_quad_clears_the_flag(quad):
    sources, currents = zip(*(clock(30 + 250 * phase) for phase in range(4)))
    wide = (200, 200, 262, 200)
    result = lo_timing_figures(TIME, gates(wide if quad == "a" else (200,) * 4),
                               gates(wide if quad == "b" else (180,) * 4), (0.55 * VDD, 0.5 * VDD),
                               (0.5 * VDD, 0.45 * VDD), sources, currents, F_LO)
    assert result["no_overlap"] == 0.0
    assert result["gap_min_ps"] == pytest.approx(result[f"gap_{quad}_min_ps"])
    assert result["gap_min_ps"] < 0


def test_figures_of_garbled_inputs():
    sources, currents = zip(*(clock(30 + 250 * phase) for phase in range(4)))
    with pytest.raises(MeasurementError, match="expected 4 each"):
        lo_timing_figures(TIME, gates((200,) * 4), gates((180,) * 4), (0.99, 0.8), (0.54, 0.45), sources[:3],
                          currents, F_LO)
    with pytest.raises(MeasurementError, match="expected 4"):
        lo_timing_figures(TIME, gates((200,) * 4)[:3], gates((180,) * 4), (0.99, 0.8), (0.54, 0.45), sources,
                          currents, F_LO)
    # quad B's gates never reach quad A's threshold
    with pytest.raises(MeasurementError, match="outside its swing"):
        lo_timing_figures(TIME, gates((200,) * 4, high=0.9), gates((180,) * 4), (0.99, 0.8), (0.54, 0.45),
                          sources, currents, F_LO)
    # gates out of order
    with pytest.raises(MeasurementError, match="does not rise"):
        lo_timing_figures(TIME, gates((200,) * 4)[::-1], gates((180,) * 4), (0.99, 0.8), (0.54, 0.45), sources,
                          currents, F_LO)


def switch_table(v_on, v_off):
    """Conductance against gate voltage of a switch that passes 225 ohm at v_on and 900 ohm at v_off,
    linear above its threshold, as the bench's sweep writes it."""
    threshold = (4 * v_off - v_on) / 3
    vg = np.arange(0, VDD + 0.005, 0.01)
    return {"vg": vg, "g": np.clip(vg - threshold, 0, None) / (225 * (v_on - threshold))}


@pytest.fixture
def lo_timing_dir(tmp_path):
    columns = {"time": TIME}
    for quad, tops in (("a", (200, 210, 200, 200)), ("b", (180,) * 4)):
        for phase, gate in enumerate(gates(tops)):
            columns[f"g{quad}{phase}"] = gate
    for phase in range(4):
        columns[f"c{phase}"], columns[f"i{phase}"] = clock(30 + 250 * phase, capacitance=(15 + phase) * FF)
    columns.update({"iddlo": np.full(TIME.size, 10e-3) + 5e-3 * np.sin(2 * np.pi * F_LO * TIME),
                    "vdd": np.full(TIME.size, VDD)})
    write_wrdata(tmp_path / "lo_timing.dat", columns)
    write_wrdata(tmp_path / "thr_a.dat", switch_table(0.99, 0.72))
    write_wrdata(tmp_path / "thr_b.dat", switch_table(0.9, 0.45))
    return tmp_path


def test_lo_timing_post(lo_timing_dir):
    result = figures(run_post("lo_timing", lo_timing_dir, ENVIRONMENT))
    # quad A's window at 55% of the swing, its gap at 40%; quad B's at 50% and 25%
    expected = {"v_on_a": 0.99, "v_off_a": 0.72, "v_on_b": 0.9, "v_off_b": 0.45,
                "window_a_min_ps": 227.0, "window_a_max_ps": 237.0, "gap_a_min_ps": 4.0, "edge_a_max_ps": 24.0,
                "window_b_min_ps": 210.0, "window_b_max_ps": 210.0, "gap_b_min_ps": 25.0, "edge_b_max_ps": 24.0,
                "edge_max_ps": 24.0, "gap_min_ps": 4.0, "no_overlap": 1.0,
                "lo_cin0_ff": 18.0, "lo_cin1_ff": 19.0, "lo_cin2_ff": 20.0, "lo_cin3_ff": 21.0, "lo_cin_max_ff": 21.0,
                "power_lo_mw": 18.0}
    assert list(result) == list(expected)
    assert result == pytest.approx(expected, abs=0.05)


def test_lo_timing_post_bad_inputs_fail(lo_timing_dir, tmp_path_factory):
    result = run_post("lo_timing", lo_timing_dir, {"SIGNOFF_VDD": VDD})
    assert result.returncode != 0
    assert "SIGNOFF_F_LO" in result.stderr

    result = run_post("lo_timing", tmp_path_factory.mktemp("empty"), ENVIRONMENT)
    assert result.returncode != 0
    assert "lo_timing.dat" in result.stderr

    path = lo_timing_dir / "lo_timing.dat"
    lines = [line.split() for line in path.read_text().splitlines()]
    column = lines[0].index("i2")
    path.write_text("\n".join(" ".join(fields[:column] + fields[column + 1:]) for fields in lines) + "\n")
    result = run_post("lo_timing", lo_timing_dir, ENVIRONMENT)
    assert result.returncode != 0
    assert "no column i2" in result.stderr
    assert result.stdout == ""


def test_lo_timing_post_swapped_quads_differ(lo_timing_dir):
    # each quad takes its own table: quad B's thresholds on quad A give 230 ps and -5 ps
    (lo_timing_dir / "thr_a.dat").rename(lo_timing_dir / "thr_c.dat")
    (lo_timing_dir / "thr_b.dat").rename(lo_timing_dir / "thr_a.dat")
    (lo_timing_dir / "thr_c.dat").rename(lo_timing_dir / "thr_b.dat")
    result = figures(run_post("lo_timing", lo_timing_dir, ENVIRONMENT))
    assert result["v_on_a"] == pytest.approx(0.9, abs=1e-6)
    assert result["window_a_min_ps"] == pytest.approx(230.0, abs=0.05)
    assert result["gap_a_min_ps"] == pytest.approx(-5.0, abs=0.05)
    assert result["no_overlap"] == 0.0


def test_lo_timing_post_bad_tables_fail(lo_timing_dir):
    (lo_timing_dir / "thr_b.dat").unlink()
    result = run_post("lo_timing", lo_timing_dir, ENVIRONMENT)
    assert result.returncode != 0
    assert "thr_b.dat" in result.stderr

    write_wrdata(lo_timing_dir / "thr_b.dat", {"vg": np.linspace(0, VDD, 19), "g": np.full(19, 1e-4)})
    result = run_post("lo_timing", lo_timing_dir, ENVIRONMENT)
    assert result.returncode != 0
    assert "never reaches 225 ohm" in result.stderr

    (lo_timing_dir / "thr_a.dat").write_text("vg g\n0.0 0.0\n0.5\n")
    result = run_post("lo_timing", lo_timing_dir, ENVIRONMENT)
    assert result.returncode != 0
    assert "thr_a.dat:3: 1 values for 2 columns" in result.stderr
    assert result.stdout == ""

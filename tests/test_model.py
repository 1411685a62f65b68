import math
import subprocess

import pytest

from rxmeas import MeasurementError
from rxmeas import model
from rxmeas.blocks import TERMS
from rxmeas.transient import available_power_dbm
from tests.conftest import ROOT

GAMMA = 2 / math.pi ** 2
R_SW = 20.0
R_SH = (112.5 + R_SW) / (math.pi ** 2 / 8 - 1)
R_LOAD = 1000.0
G_FOLLOW = 1e-3


@pytest.fixture(scope="module")
def binary():
    result = subprocess.run(["make", "-s", "model"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return model.BINARY


def cubic(**terms):
    return {order: terms.get(f"c{order}", 0.0) for order in TERMS}


def ideal_receiver(c_x1=1e-13, cube=0.0):
    """An ideal 1:3 balun, quad A alone on a resistor, Y1 and Z following X1 (Y1 = X1 + cube X1^3)."""
    values = {"r_port": 50.0, "l_primary": 1e-3, "coupling": 1.0, "q": 1e15, "f_q": 2.44e9,
              "c_s1": 0.0, "c_in": 1.0, "c_rf_a": 0.0, "c_rf_b": 0.0,
              "r_sw_a": R_SW, "r_sw_b": 1e12,
              "a2_z_z": 0.0, "a2_kc": 1.0, "c_x1": c_x1, "c_y1": 1e-13, "c_z": 1e-13, "c_x2": 1e-12}
    parts = {"a1_x": cubic(c10=1 / R_LOAD), "a1_y": cubic(c10=-G_FOLLOW, c01=G_FOLLOW, c30=-G_FOLLOW * cube),
             "m3_z": cubic(c10=-G_FOLLOW, c01=G_FOLLOW), "a2_z": cubic()}
    for name, coefficients in parts.items():
        for order, value in coefficients.items():
            values[f"{name}_{order}"] = value
        values[f"{name}_span_u"] = values[f"{name}_span_w"] = 1.0
    return values


def ideal_gain(f_if, c_x1):
    """I output per volt of EMF: 2 (K_I / gamma) E' gamma Z_bb / (R' + gamma Z_bb)."""
    r_source = 112.5 + R_SW
    thevenin = 1.5 * R_SH / (r_source + R_SH)
    r_thevenin = r_source * R_SH / (r_source + R_SH)
    z_bb = 1 / (1 / R_LOAD + 2j * math.pi * f_if * c_x1)
    return 2 * (math.pi * math.sqrt(2) / 4) * thevenin * abs(GAMMA * z_bb / (r_thevenin + GAMMA * z_bb))


def test_resistive_source_and_load(binary, tmp_path):
    result = model.single_tone(ideal_receiver(), tmp_path, "ideal", 2.44e9, 10e6, -60)
    assert result["gain_db"] == pytest.approx(20 * math.log10(2 * ideal_gain(10e6, 1e-13)), abs=0.02)

    # the port sees the half's load through 1:1.5
    z_load = R_SW + 1 / (1 / R_SH + 1 / (GAMMA * R_LOAD))
    z_port = z_load / 2.25
    assert result["s11_db"] == pytest.approx(20 * math.log10(abs((z_port - 50) / (z_port + 50))), abs=0.05)


def test_single_pole(binary, tmp_path):
    r_thevenin = (112.5 + R_SW) * R_SH / (112.5 + R_SW + R_SH)
    r_node = 1 / (1 / R_LOAD + GAMMA / r_thevenin)
    pole = 20e6
    c_x1 = 1 / (2 * math.pi * pole * r_node)
    low = model.single_tone(ideal_receiver(c_x1), tmp_path, "low", 2.44e9, 1e6, -60, least=1e-6)
    at_pole = model.single_tone(ideal_receiver(c_x1), tmp_path, "pole", 2.44e9, 20e6, -60)
    expected_low = 20 * math.log10(2 * ideal_gain(1e6, c_x1))
    assert low["gain_db"] == pytest.approx(expected_low, abs=0.02)
    assert at_pole["gain_db"] - low["gain_db"] == pytest.approx(-3.01 + 10 * math.log10(1 + (1 / 20) ** 2), abs=0.05)


def test_cubic_of_known_iip3(binary, tmp_path):
    # Y1 = X1 + c X1^3: two tones of A at X1 give IM3 of (3/4) c A^3, so A_IP3 = sqrt(4 / (3 c))
    cube = -20.0
    circuit = ideal_receiver(cube=cube)
    at_im3 = model.single_tone(circuit, tmp_path, "im3", 2.44e9, model.F_IM3, -60, least=1e-6)
    measured = model.two_tone(circuit, tmp_path, "two", 2.44e9, model.IB_TONES, -40, at_im3)

    x_per_emf = ideal_gain(1e6, 1e-13) / 2
    expected = available_power_dbm(math.sqrt(4 / (3 * abs(cube))) / x_per_emf)
    assert measured == pytest.approx(expected, abs=0.1)


def test_step_size_does_not_move_the_gain(binary, tmp_path):
    circuit = ideal_receiver(cube=-20.0)
    values = model.run_values(circuit, 2.44e9, [(10e6, -30)], [10e6], 100e-9)
    coarse = model.run_model(values, tmp_path, "coarse")
    values["dt"] = model.DT / 2
    fine = model.run_model(values, tmp_path, "fine")
    assert fine["read0_i_amp"] == pytest.approx(coarse["read0_i_amp"], rel=1e-3)


def test_unstable_step_fails(binary, tmp_path):
    values = model.run_values(ideal_receiver(c_x1=1e-16), 2.44e9, [(10e6, -60)], [10e6], 100e-9)
    with pytest.raises(MeasurementError, match="not finite"):
        model.run_model(values, tmp_path, "unstable")


def test_missing_parameter_fails(binary, tmp_path):
    values = model.run_values(ideal_receiver(), 2.44e9, [(10e6, -60)], [10e6], 100e-9)
    del values["c_in"]
    with pytest.raises(MeasurementError, match="c_in"):
        model.run_model(values, tmp_path, "missing")


def test_garbled_parameter_file_fails(binary, tmp_path):
    parameters = tmp_path / "garbled.params"
    parameters.write_text("r_port = 50\nthis is not a parameter\n")
    result = subprocess.run([str(binary), f"+params={parameters}"], capture_output=True, text=True)
    assert result.returncode != 0


def test_iip3_without_a_product_fails():
    with pytest.raises(MeasurementError):
        model.iip3_dbm(-40, 0.0, 20)


def test_iip3_from_levels():
    # an IM3 product 40 dB under a -40 dBm tone referred through a 20 dB gain gives -20 dBm
    emf_im3 = model.emf_volts(-80)
    assert model.iip3_dbm(-40, emf_im3 / 2 * 10, 20) == pytest.approx(-20, abs=1e-9)
    assert model.iip3_dbm(-40, emf_im3 / 2 * 10, 26) == pytest.approx(-17, abs=1e-9)


def test_p1db_interpolates_the_first_crossing():
    assert model.p1db_dbm([-60, -20, -18, -16], [25, 24.5, 23.5, 22]) == pytest.approx(-19, abs=1e-9)
    with pytest.raises(MeasurementError):
        model.p1db_dbm([-60, -20], [25, 24.5])
    with pytest.raises(MeasurementError):
        model.p1db_dbm([-20, -60], [25, 20])


def test_p1db_levels_step_finely_from_the_fine_level():
    levels = model.p1db_levels()
    assert levels[0] == model.P1DB_START_DBM and levels[-1] == model.P1DB_STOP_DBM
    steps = {level: after - level for level, after in zip(levels, levels[1:])}
    assert all(step == model.P1DB_COARSE_STEP_DB for level, step in steps.items() if level < model.P1DB_FINE_FROM_DBM)
    assert all(step == model.P1DB_STEP_DB for level, step in steps.items() if level >= model.P1DB_FINE_FROM_DBM)
    assert model.P1DB_FINE_FROM_DBM in levels


def test_whole_window():
    assert model.whole_window([80e6, 159e6, 1e6], 1e-6) == pytest.approx(1e-6)
    assert model.whole_window([10e6], 100e-9) == pytest.approx(100e-9)
    assert model.whole_window([3e6], 0.5e-6) == pytest.approx(2 / 3e6)
    with pytest.raises(MeasurementError):
        model.whole_window([10.0000001e6], 1e-7)


def test_balun_defaults_and_spice_numbers(tmp_path):
    balun = model.read_balun()
    assert balun["l_primary"] == pytest.approx(3.5e-9)
    assert balun["f_q"] == pytest.approx(2.44e9)
    assert model.spice_number("30f") == pytest.approx(30e-15)
    assert model.spice_number("2.2meg") == pytest.approx(2.2e6)
    with pytest.raises(MeasurementError):
        model.spice_number("abc")
    (tmp_path / "b.sp").write_text(".subckt balun p s1 s2 lp=3.5n k=0.95\n.ends\n")
    with pytest.raises(MeasurementError, match="q"):
        model.read_balun(tmp_path / "b.sp")

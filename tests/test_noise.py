import math

import numpy as np
import pytest
from conftest import CASES, run_ngspice

from rxmeas import MeasurementError
from rxmeas.files import read_wrdata
from rxmeas.noise import (balun_factor, device_densities, dsb_nf_db, dsb_noise_factor, held_noise,
                          held_switch_noise, node_shares)

PAD_LOSS = 10 ** 0.6


@pytest.fixture(scope="module")
def pad(tmp_path_factory):
    densities = {}
    for temp_c in (85, -20):
        directory = tmp_path_factory.mktemp(f"pad{temp_c}")
        run_ngspice(CASES / "pad_noise.sp", directory, [(".temp 85", f".temp {temp_c}")])
        densities[temp_c] = device_densities(read_wrdata(directory / "pad_noise.dat"), 1e6)
    return densities


@pytest.mark.parametrize("temp_c", [85, -20])
def test_matched_pad_known_answer(pad, temp_c):
    assert sorted(pad[temp_c]) == ["rpad1", "rpad2", "rpad3", "rsource"]
    held = held_noise(pad[temp_c], source=["rsource"], m1=["rpad1"], m2=["rpad2"])
    assert held["f_held"] - 1 == pytest.approx(PAD_LOSS - 1, rel=0.01)

    ratio = {85: 358.15 / 290, -20: 253.15 / 290}[temp_c]
    referred = 1 + ratio * (held["f_held"] - 1)
    assert referred == pytest.approx(1 + (PAD_LOSS - 1) * ratio, rel=0.01)
    assert balun_factor(PAD_LOSS, temp_c) == pytest.approx(referred, rel=0.01)


def test_pad_source_noise_follows_temperature(pad):
    ratio = (pad[85]["rsource"] / pad[-20]["rsource"]) ** 2
    assert ratio == pytest.approx(358.15 / 253.15, rel=1e-3)


def test_pad_shares(pad):
    held = held_noise(pad[85], source=["rsource"], m1=["rpad1", "rpad3"], m2=["rpad2"])
    total = sum(value**2 for value in pad[85].values())
    assert held["share_m1"] == pytest.approx((pad[85]["rpad1"] ** 2 + pad[85]["rpad3"] ** 2) / total)
    assert held["share_m2"] == pytest.approx(pad[85]["rpad2"] ** 2 / total)


# F_held 2.5, R_sw 40 ohm, 1.2 dB balun: added 0.17778 + 1.5 * 1.45303, harmonic 0.27390
@pytest.mark.parametrize("temp_c, expected_db, swapped_db", [(85, 7.47563, 6.16476), (-20, 6.38645, 7.23091)])
def test_dsb_nf_hand_value(temp_c, expected_db, swapped_db):
    value = dsb_nf_db(2.5, temp_c, 40.0, 10 ** 0.12)
    assert value == pytest.approx(expected_db, abs=1e-4)
    assert abs(value - swapped_db) > 0.8


def test_dsb_factor_at_t0_without_balun():
    factor = dsb_noise_factor(1.0, 16.85, 0.0, 1.0)
    assert factor == pytest.approx(1 + 1 / 4.3, rel=1e-12)
    assert dsb_noise_factor(1.0, 16.85, 0.0, 2.0) == pytest.approx(2 + 2 / 4.3, rel=1e-12)


def test_dsb_bad_inputs():
    with pytest.raises(MeasurementError, match="below 1"):
        dsb_noise_factor(0.9, 27, 40, 1.3)
    with pytest.raises(MeasurementError, match="gain"):
        dsb_noise_factor(2.0, 27, 40, 0.9)
    with pytest.raises(MeasurementError, match="negative"):
        dsb_noise_factor(2.0, 27, -1, 1.3)


def plot(entries):
    columns = {"frequency": np.array([1e7, 2e7]), "inoise_spectrum": np.array([1.0, 1.0])}
    total = 0.0
    for name, value in entries.items():
        columns[name] = np.array([value, 0.0])
        if "1overf" not in name and "thermal" not in name and not name.endswith(".id"):
            total += value**2
    columns["onoise_spectrum"] = np.array([math.sqrt(total), 0.0])
    return columns


MOS = "m.xfe.xcore.xa1_0.xm1n.msky130_fd_pr__nfet_01v8_lvt"


def test_device_columns_exclude_parts():
    columns = plot({"onoise_rbench": 3e-9, "onoise_rbench_thermal": 3e-9, "onoise_rbench_1overf": 0.0,
                    f"onoise.{MOS}": 4e-9, f"onoise.{MOS}.id": 4e-9, f"onoise.{MOS}.1overf": 1e-10})
    assert device_densities(columns, 1e7) == {"rbench": 3e-9, MOS: 4e-9}


def test_device_sum_must_match_total():
    columns = plot({"onoise_r1": 3e-9, "onoise_r2": 4e-9})
    columns["onoise_spectrum"][0] = 6e-9
    with pytest.raises(MeasurementError, match="onoise_spectrum"):
        device_densities(columns, 1e7)


def test_noise_point_must_exist():
    with pytest.raises(MeasurementError, match="0 points"):
        device_densities(plot({"onoise_r1": 3e-9}), 1.5e7)


DEVICES = {"rbench": 3.0, "m.xquad_a.xm0.n": 1.0, "m.xa1_0.xm1n.n": 2.0, "m.xa1_0.xm1p.p": 1.0,
           "m.xa2_0.xm2.n": 2.0, "r.xa1_0.xrf.r": 1.0}


def test_held_noise_classification():
    held = held_noise(DEVICES, ["rbench"], [".xquad_a."], [".xm1n.", ".xm1p."], [".xm2."])
    assert held["f_held"] == pytest.approx(1 + 10.0 / 10.0)
    assert held["share_m1"] == pytest.approx(5.0 / 20.0)
    assert held["share_m2"] == pytest.approx(4.0 / 20.0)


@pytest.mark.parametrize("groups, message", [
    ((["rbench"], [".xquad_b."], [], []), "xquad_b"),
    ((["rbench"], ["xquad", "rbench"], [], []), "both source and switch"),
    ((["rbench"], [], [".xm1n."], ["xa1_0"]), "both m1 and m2"),
    (([], [".xquad_a."], [], []), "no source"),
])
def test_held_noise_bad_classification(groups, message):
    with pytest.raises(MeasurementError, match=message):
        held_noise(DEVICES, *groups)


def test_nan_device_skips_total_and_is_kept():
    columns = plot({"onoise_r1": 3e-9, f"onoise.{MOS}": 4e-9})
    columns[f"onoise.{MOS}"][0] = math.nan
    columns["onoise_spectrum"][0] = 1e-9
    densities = device_densities(columns, 1e7)
    assert math.isnan(densities[MOS])
    assert densities["r1"] == 3e-9


HELD = {"m.xquad_a.xms0.n": math.nan, "m.xquad_a.xms1.n": 1e-12, "rext_a": 6e-9,
        "m.xquad_b.xms0.n": 9e-9, "rext_b": 3e-9, "rbench": 5e-9}


def test_held_switch_takes_reference_noise():
    result = held_switch_noise(HELD, {"xquad_a.xms0.": "rext_a", "xquad_b.xms0.": "rext_b"},
                               {"rext_a": 3, "rext_b": 2})
    assert result["m.xquad_a.xms0.n"] == pytest.approx(6e-9 / math.sqrt(3))
    assert result["m.xquad_b.xms0.n"] == pytest.approx(3e-9 / math.sqrt(2))
    assert result["m.xquad_a.xms1.n"] == 1e-12
    assert result["rbench"] == 5e-9


def test_nan_outside_held_switches_fails():
    with pytest.raises(MeasurementError, match="xquad_a.xms0"):
        held_switch_noise(HELD, {"xquad_b.xms0.": "rext_b"}, {"rext_b": 3})


def test_held_switch_reference_must_exist():
    with pytest.raises(MeasurementError, match="rext_c"):
        held_switch_noise(HELD, {"xquad_a.xms0.": "rext_c"}, {"rext_c": 3})


def test_held_switch_needs_its_ratio():
    with pytest.raises(MeasurementError, match="rext_b"):
        held_switch_noise(HELD, {"xquad_a.xms0.": "rext_a", "xquad_b.xms0.": "rext_b"}, {"rext_a": 3})
    with pytest.raises(MeasurementError, match="rext_a"):
        held_switch_noise(HELD, {"xquad_a.xms0.": "rext_a"}, {"rext_a": 0})


def test_node_shares_known_answer():
    # node a: 6 nV over 300 ohm, node b: 3 nV over 100 ohm; sources 4 (225 + 40) and 4 (225 + 20)
    densities = {"rext_a": 6e-9, "rext_b": 3e-9, "rbench": 1e-9}
    shares = node_shares(densities, {"a": ("rext_a", 300), "b": ("rext_b", 100)}, {"a": 40, "b": 20})
    weight_a, weight_b = 36 / 300 * 265, 9 / 100 * 245
    assert shares["a"] == pytest.approx(weight_a / (weight_a + weight_b))
    assert shares["b"] == pytest.approx(weight_b / (weight_a + weight_b))
    swapped = node_shares(densities, {"a": ("rext_b", 100), "b": ("rext_a", 300)}, {"a": 20, "b": 40})
    assert swapped["a"] == pytest.approx(shares["b"])


def test_node_shares_bad_inputs():
    densities = {"rext_a": 6e-9, "rext_b": math.nan}
    with pytest.raises(MeasurementError, match="rext_c"):
        node_shares(densities, {"a": ("rext_c", 300)}, {"a": 40})
    with pytest.raises(MeasurementError, match="no finite"):
        node_shares(densities, {"b": ("rext_b", 300)}, {"b": 40})
    with pytest.raises(MeasurementError, match="switch resistance"):
        node_shares(densities, {"a": ("rext_a", 300)}, {})

import math

import numpy as np
import pytest
from conftest import figures, run_post, trapezoid, write_wrdata

from rxmeas.noise import dsb_nf_db

F_LO = 1e9
F_IF = 1e8
F_RF = F_LO + F_IF
PS = 1e-12
ENVIRONMENT = {"SIGNOFF_F_LO": F_LO, "SIGNOFF_F_IF": F_IF, "SIGNOFF_VDD": 1.8, "SIGNOFF_TEMP": 85,
               "SIGNOFF_P_COMP_DBM": -30}


def cosine(time, amplitude, phase_deg, frequency):
    return amplitude * np.cos(2 * np.pi * frequency * time + math.radians(phase_deg))


def outputs(time, emf, gain_i_db, gain_q_db):
    i = cosine(time, emf / 2 * 10 ** (gain_i_db / 20), 20.0, F_IF)
    q = cosine(time, emf / 2 * 10 ** (gain_q_db / 20), -70.0, F_IF)
    return {"time": time, "out_ip": 0.8 + i / 2, "out_in": 0.8 - i / 2, "out_qp": 0.8 + q / 2,
            "out_qn": 0.8 - q / 2, "emf": np.full(time.size, emf)}


# drift in mV of each level over the 10 ns window, second half against the first
DRIFTS = {"vb2": 0.5, "vbp": -0.8, "x1": 0.2, "x2": -0.1, "y1": 0.0, "z": 1.5}


def levels(time, drifts):
    """DC levels ramping to the drifts given, under the IF tone and LO ripple."""
    span = 10e-9
    ripple = cosine(time, 0.01, 80.0, F_IF) + cosine(time, 0.02, 0.0, F_LO) + cosine(time, 0.01, 30.0, 3 * F_LO)
    return {name: 0.6 + 2e-3 * drift * time / span + ripple for name, drift in drifts.items()}


def switch_table(v_on, v_off):
    """Conductance against gate voltage of a switch that passes 225 ohm at v_on and 900 ohm at v_off."""
    threshold = (4 * v_off - v_on) / 3
    vg = np.arange(0, 1.805, 0.01)
    return {"vg": vg, "g": np.clip(vg - threshold, 0, None) / (225 * (v_on - threshold))}


@pytest.fixture
def rx_dir(tmp_path):
    time = np.arange(0, 10e-9 + 2.5 * PS, 5 * PS)
    data = outputs(time, 0.02, 22.0, 21.0)
    v1 = cosine(time, 0.01, 10.0, F_RF)
    v2 = cosine(time, 0.01, -170.0, F_RF)
    y1, y2 = 2e-3 - 1.5e-3j, 3e-3 + 0.5e-3j
    data.update({
        "port": cosine(time, 0.02 * 100 / 150, 0.0, F_RF), "ref": cosine(time, 0.01, 0.0, F_RF),
        "s1": v1, "s2": v2,
        "is1": cosine(time, 0.01 * abs(y1), 10.0 + math.degrees(np.angle(y1)), F_RF),
        "is2": cosine(time, 0.01 * abs(y2), -170.0 + math.degrees(np.angle(y2)), F_RF),
    })
    for phase in range(4):
        delay = (30 + 250 * phase) * PS
        data[f"ga{phase}"] = trapezoid(time, 1e-9, delay, 20 * PS, 200 * PS, 40 * PS)
        data[f"gb{phase}"] = trapezoid(time, 1e-9, delay, 20 * PS, 180 * PS, 40 * PS)
    data.update({"idd": np.full(time.size, 1e-3), "iddlo": 9e-3 + cosine(time, 5e-3, 0.0, F_LO)})
    data.update(levels(time, DRIFTS))
    data.update({"emf": data.pop("emf"), "vdd": np.full(time.size, 1.8)})
    write_wrdata(tmp_path / "rx.dat", data)
    write_wrdata(tmp_path / "thr_a.dat", switch_table(0.9, 0.45))
    write_wrdata(tmp_path / "thr_b.dat", switch_table(0.6, 0.36))
    return tmp_path


def test_rx(rx_dir):
    result = figures(run_post("rx", rx_dir, ENVIRONMENT))
    expected = {
        "cg_i_db": 22.0, "cg_q_db": 21.0, "cg_db": 21.0, "iq_phase_deg": 90.0, "s11_db": -9.5424,
        "y_s1_re_ms": 2.0, "y_s1_im_ms": -1.5, "y_s2_re_ms": 3.0, "y_s2_im_ms": 0.5,
        "power_mw": 18.0, "power_lo_share": 0.9, "v_on_a": 0.9, "v_off_a": 0.45, "v_on_b": 0.6, "v_off_b": 0.36,
        "window_a_min_ps": 230.0, "window_a_max_ps": 230.0, "gap_a_min_ps": 5.0, "edge_a_max_ps": 24.0,
        "window_b_min_ps": 220.0, "window_b_max_ps": 220.0, "gap_b_min_ps": 22.0, "edge_b_max_ps": 24.0,
        "drift_vb2_mv": 0.5, "drift_vbp_mv": -0.8, "drift_x1_mv": 0.2, "drift_x2_mv": -0.1, "drift_y1_mv": 0.0,
        "drift_z_mv": 1.5, "dc_drift_mv": 1.5,
    }
    assert list(result) == list(expected)
    for name, value in expected.items():
        assert result[name] == pytest.approx(value, abs=2e-4), name


def test_rx_without_files_or_environment_fails(rx_dir, tmp_path_factory):
    for directory, environment, message in [
        (tmp_path_factory.mktemp("empty"), ENVIRONMENT, "rx.dat"),
        (rx_dir, {"SIGNOFF_F_IF": F_IF}, "SIGNOFF_F_LO"),
        (None, ENVIRONMENT, "SIGNOFF_DIR"),
        (rx_dir, dict(ENVIRONMENT, SIGNOFF_F_LO=1.03e9), "whole periods"),
    ]:
        result = run_post("rx", directory, environment)
        assert result.returncode != 0
        assert message in result.stderr
        assert result.stdout == ""


def test_rx_with_short_row_fails(rx_dir):
    path = rx_dir / "rx.dat"
    lines = path.read_text().splitlines()
    lines[100] = " ".join(lines[100].split()[:-1])
    path.write_text("\n".join(lines) + "\n")
    result = run_post("rx", rx_dir, ENVIRONMENT)
    assert result.returncode != 0
    assert "rx.dat:101: 28 values for 29 columns" in result.stderr
    assert result.stdout == ""


def test_rx_reads_each_quad_at_its_own_thresholds(rx_dir):
    # quad A's window at 50% of the swing and its gap at 25%, quad B's at 33% and 20%;
    # with the tables swapped each quad is read at the other's levels
    (rx_dir / "thr_a.dat").rename(rx_dir / "thr_c.dat")
    (rx_dir / "thr_b.dat").rename(rx_dir / "thr_a.dat")
    (rx_dir / "thr_c.dat").rename(rx_dir / "thr_b.dat")
    result = figures(run_post("rx", rx_dir, ENVIRONMENT))
    assert result["window_a_min_ps"] == pytest.approx(240.0, abs=2e-4)
    assert result["gap_a_min_ps"] == pytest.approx(2.0, abs=2e-4)
    assert result["window_b_min_ps"] == pytest.approx(210.0, abs=2e-4)
    assert result["gap_b_min_ps"] == pytest.approx(25.0, abs=2e-4)


def test_rx_without_a_threshold_table_fails(rx_dir):
    (rx_dir / "thr_a.dat").unlink()
    result = run_post("rx", rx_dir, ENVIRONMENT)
    assert result.returncode != 0
    assert "thr_a.dat" in result.stderr
    assert result.stdout == ""


def test_rx_without_a_level_fails(rx_dir):
    path = rx_dir / "rx.dat"
    lines = [line.split() for line in path.read_text().splitlines()]
    column = lines[0].index("vbp")
    path.write_text("\n".join(" ".join(fields[:column] + fields[column + 1:]) for fields in lines) + "\n")
    result = run_post("rx", rx_dir, ENVIRONMENT)
    assert result.returncode != 0
    assert "no column vbp" in result.stderr
    assert result.stdout == ""


def compression_run(time, emf, gain_i_db, gain_q_db, drifts):
    data = outputs(time, emf, gain_i_db, gain_q_db)
    data.update(levels(time, drifts))
    return data


@pytest.fixture
def compression_dir(tmp_path):
    time = np.arange(0, 20e-9 + 2.5 * PS, 5 * PS)
    write_wrdata(tmp_path / "comp_small.dat", compression_run(time, 0.0002, 22.0, 21.0, {**DRIFTS, "vbp": 0.3}))
    write_wrdata(tmp_path / "comp_large.dat", compression_run(time, 0.02, 21.2, 20.7, {**DRIFTS, "x2": 2.5}))
    return tmp_path


def test_compression(compression_dir):
    result = figures(run_post("compression", compression_dir, ENVIRONMENT))
    # the levels ramp over 10 ns, so over the 20 ns window they drift twice as far
    expected = {"gain_small_db": 22.0, "gain_large_db": 21.2, "compression_db": 0.8, "compression_signed_db": 0.8,
                "drift_vb2_mv": 1.0, "drift_vbp_mv": -1.6, "drift_x1_mv": 0.4, "drift_x2_mv": 5.0,
                "drift_y1_mv": 0.0, "drift_z_mv": 3.0, "dc_drift_mv": 5.0}
    assert list(result) == list(expected)
    for name, value in expected.items():
        assert result[name] == pytest.approx(value, abs=1e-6), name


@pytest.mark.parametrize("large_i, large_q, size, signed", [(22.3, 21.1, 0.3, -0.3), (21.9, 21.6, 0.6, -0.6)])
def test_compression_of_an_expansion_is_positive(tmp_path, large_i, large_q, size, signed):
    time = np.arange(0, 20e-9 + 2.5 * PS, 5 * PS)
    write_wrdata(tmp_path / "comp_small.dat", compression_run(time, 0.0002, 22.0, 21.0, DRIFTS))
    write_wrdata(tmp_path / "comp_large.dat", compression_run(time, 0.02, large_i, large_q, DRIFTS))
    result = figures(run_post("compression", tmp_path, ENVIRONMENT))
    assert result["compression_db"] == pytest.approx(size, abs=1e-6)
    assert result["compression_signed_db"] == pytest.approx(signed, abs=1e-6)


def test_compression_at_wrong_input_fails(compression_dir):
    result = run_post("compression", compression_dir, dict(ENVIRONMENT, SIGNOFF_P_COMP_DBM=-20))
    assert result.returncode != 0
    assert "not the -20 dBm" in result.stderr
    result = run_post("compression", compression_dir,
                      {key: value for key, value in ENVIRONMENT.items() if key != "SIGNOFF_F_LO"})
    assert result.returncode != 0
    assert "SIGNOFF_F_LO" in result.stderr
    (compression_dir / "comp_large.dat").unlink()
    result = run_post("compression", compression_dir, ENVIRONMENT)
    assert result.returncode != 0
    assert "comp_large.dat" in result.stderr


@pytest.fixture
def lo_stop_dir(tmp_path):
    # read from 5 ns, stopped at 20 ns, on unevenly spaced time points as the simulator writes them
    time = np.cumsum(np.tile([2 * PS, 3 * PS, 5 * PS], 4000))
    time = time[time <= 40e-9]
    running = time < 20e-9
    columns = {"time": time}
    for quad, top in (("a", 200), ("b", 180)):
        for phase in range(4):
            columns[f"g{quad}{phase}"] = trapezoid(time, 1e-9, (30 + 250 * phase) * PS, 20 * PS, top * PS, 40 * PS,
                                                   high=1.86 if quad == "a" else 1.83) * running
    columns["rail"] = 1.8 + 0.01 * np.exp(-(time - 21e-9) ** 2 / 1e-19)
    # the start, before the read, rises higher than anything read
    columns["rail_lo"] = 1.79 + 0.045 * np.exp(-(time - 20.5e-9) ** 2 / 1e-19) + 0.3 * (time < 3e-9)
    columns.update({"vdd": np.full(time.size, 1.8), "tread": np.full(time.size, 5e-9),
                    "tstop": np.full(time.size, 20e-9)})
    write_wrdata(tmp_path / "lo_stop.dat", columns)
    return tmp_path


def test_lo_stop(lo_stop_dir):
    result = figures(run_post("lo_stop", lo_stop_dir, ENVIRONMENT))
    expected = {"vmax_ga": 1.86, "vmax_gb": 1.83, "vmax_vdd": 1.81, "vmax_lo": 1.835, "ring_lo_mv": 35.0,
                "overshoot_mv": 60.0}
    assert list(result) == list(expected)
    assert result == pytest.approx(expected, abs=1e-4)


def test_lo_stop_bad_inputs_fail(lo_stop_dir, tmp_path_factory):
    result = run_post("lo_stop", lo_stop_dir, {key: value for key, value in ENVIRONMENT.items()
                                               if key != "SIGNOFF_F_LO"})
    assert result.returncode != 0
    assert "SIGNOFF_F_LO" in result.stderr

    result = run_post("lo_stop", tmp_path_factory.mktemp("empty"), ENVIRONMENT)
    assert result.returncode != 0
    assert "lo_stop.dat" in result.stderr

    # a run that ends 4 ns after the stop
    path = lo_stop_dir / "lo_stop.dat"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:len(lines) * 6 // 10]) + "\n")
    result = run_post("lo_stop", lo_stop_dir, ENVIRONMENT)
    assert result.returncode != 0
    assert "10 LO periods" in result.stderr
    assert result.stdout == ""


# the held quad A switch reads nan, as the kit's native device can, and takes rext_a's noise
NOISE = {"onoise_rnsrc": 3e-9, "onoise.m.xdut.xcore.xquad_a.xms0.n": math.nan,
         "onoise_rext_a": math.sqrt(3) * 0.6e-9, "onoise.m.xdut.xquad_b.xms0.n": 0.5e-9,
         "onoise_rext_b": math.sqrt(3) * 0.8e-9,
         "onoise.m.xdut.xcore.xa1_0.xm1n.n": 2e-9, "onoise.m.xdut.xcore.xa1_0.xm1p.p": 1e-9,
         "onoise.m.xdut.xcore.xa2_0.xm2.n": 2e-9, "onoise_r.xdut.xcore.xa1_0.xrf.r": 1e-9}
# powers in (nV)^2/Hz: source side 9 + 1.08 + 0.36 + 1.92 + 0.64 = 13, amplifier 10
SOURCE_SIDE = 13.0
AMPLIFIER = 10.0


SCHEMATIC_CORE = """.subckt rx_core rf_a lo_in0 lo_in1 lo_in2 lo_in3 x2_0 x2_1 x2_2 x2_3 vb2 vbp fs
+ out0 out1 out2 out3 vdd vdd_lo vss
xquad_a rf_a ga0 ga1 ga2 ga3 x1_0 x1_1 x1_2 x1_3 vss switch_quad_a
xa1_0 x1_0 y1_0 vdd vss a1_amp
.ends rx_core
"""

# the same noise with the core drawn: quad A's held switch in two fingers, one of them nan,
# and a switch of phase 1 that belongs to the switch group but is not held
DRAWN_CORE = """* rx_core, extracted
.subckt rx_core rf_a lo_in0 lo_in1 lo_in2 lo_in3 x2_0 x2_1 x2_2 x2_3 vb2 vbp fs
+ out0 out1 out2 out3 vdd vdd_lo vss
X0 rf_a ga0 x1_0 vss sky130_fd_pr__nfet_03v3_nvt ad=0.87 pd=6.29 as=0.87 ps=6.29 w=6 l=0.5
X1 x1_0 ga0 rf_a vss sky130_fd_pr__nfet_03v3_nvt ad=0.87 pd=6.29 as=0.87 ps=6.29 w=6 l=0.5
X2 rf_a ga1 x1_1 vss sky130_fd_pr__nfet_03v3_nvt ad=0.87 pd=6.29 as=0.87 ps=6.29 w=6 l=0.5
X3 y1_0 x1_0 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
X4 y1_0 x1_0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35
X5 out0 xa2_0_g x2_0 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.3
X6 x2_0 xa2_0_g out0 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.3
X7 y1_1 x1_1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
X8 x1_0 y1_0 vss sky130_fd_pr__res_high_po_1p41 l=13
X10 rf_a ga2 x1_2 vss sky130_fd_pr__nfet_03v3_nvt w=6 l=0.5
X11 rf_a ga3 x1_3 vss sky130_fd_pr__nfet_03v3_nvt w=6 l=0.5
.ends
"""
DRAWN_NOISE = {"onoise_rnsrc": 3e-9, "onoise.m.xdut.xcore.x0.msky130_fd_pr__nfet_03v3_nvt": math.nan,
               "onoise.m.xdut.xcore.x1.msky130_fd_pr__nfet_03v3_nvt": 0.4e-9,
               "onoise.m.xdut.xcore.x2.msky130_fd_pr__nfet_03v3_nvt": 0.3e-9,
               "onoise_rext_a": math.sqrt(3) * 0.6e-9, "onoise.m.xdut.xquad_b.xms0.n": 0.5e-9,
               "onoise_rext_b": math.sqrt(3) * 0.8e-9,
               "onoise.m.xdut.xcore.x3.msky130_fd_pr__nfet_01v8_lvt": 2e-9,
               "onoise.m.xdut.xcore.x4.msky130_fd_pr__pfet_01v8_lvt": 1e-9,
               "onoise.m.xdut.xcore.x5.msky130_fd_pr__nfet_01v8_lvt": math.sqrt(2) * 1e-9,
               "onoise.m.xdut.xcore.x6.msky130_fd_pr__nfet_01v8_lvt": math.sqrt(2) * 1e-9,
               "onoise.m.xdut.xcore.x7.msky130_fd_pr__nfet_01v8_lvt": 0.5e-9,
               "onoise_r.xdut.xcore.x8.x0.rbody": 1e-9}


@pytest.fixture
def nf_dir(tmp_path):
    columns = [("frequency", F_IF), ("frequency", F_IF), ("inoise_spectrum", 1e-8), *NOISE.items(),
               ("onoise_rnsrc_thermal", 3e-9),
               ("onoise_spectrum", 5e-9)]
    write_wrdata(tmp_path / "nf_noise.dat", [(name, [value]) for name, value in columns])

    time = np.arange(0, 2e-9 + 0.25 * PS, 0.5 * PS)
    gate = trapezoid(time, 1e-9, 30 * PS, 20 * PS, 200 * PS, 40 * PS)
    write_wrdata(tmp_path / "gates.dat", {"time": time, "ga0": gate, "gb0": gate})

    vg = np.concatenate([np.linspace(-0.2, 0.4, 7), np.linspace(0.4, 0.6, 3)[1:], np.linspace(0.6, 2.0, 15)[1:]])
    for quad, slope, threshold in (("a", 0.02, 0.6), ("b", 0.04, 0.4)):
        write_wrdata(tmp_path / f"gtab_{quad}.dat",
                     {"v-sweep": vg, "vg": vg, "g": slope * np.clip(vg - threshold, 0, None)})
    (tmp_path / "run.log").write_text("balun_loss_db = 1.2\nvon_a = 1.8\nvon_b = 1.8\n"
                                      "rsw_eff_a = 47.0\nrsw_eff_b = 21.0\nheld_ratio_a = 3\nheld_ratio_b = 3\n")
    (tmp_path / "cells.spice").write_text(SCHEMATIC_CORE)
    return tmp_path


def test_nf(nf_dir):
    result = figures(run_post("nf", nf_dir, ENVIRONMENT))

    # held: 24 mS and 56 mS at 1.8 V; rext = 3 held resistances, whose noise powers are
    # 1.08 and 1.92 (nV)^2/Hz, weighted by each node's source 4 (225 + rsw_eff)
    weight_a = 1.08 / (3 / 0.024) * (225 + 47.0)
    weight_b = 1.92 / (3 / 0.056) * (225 + 21.0)
    share_a = weight_a / (weight_a + weight_b)
    rsw_eff = share_a * 47.0 + (1 - share_a) * 21.0
    expected = {"rsw_held_a": 1 / 0.024, "rsw_held_b": 1 / 0.056, "rsw_eff_a": 47.0, "rsw_eff_b": 21.0,
                "share_node_a": share_a, "rsw_eff": rsw_eff, "f_held": 1 + AMPLIFIER / SOURCE_SIDE,
                "nf_db": dsb_nf_db(1 + AMPLIFIER / SOURCE_SIDE, 85, rsw_eff, 10 ** 0.12),
                "share_m1": 5 / 23, "share_m2": 4 / 23}
    assert list(result) == list(expected)
    assert result == pytest.approx(expected, rel=2e-4)
    assert share_a == pytest.approx(0.2105, abs=1e-3)


def test_nf_takes_each_quads_ratio(nf_dir):
    # quad B's rext at 2 held resistances: its switch noise is 1.92 / 2, and its node weighs more
    (nf_dir / "run.log").write_text("balun_loss_db = 1.2\nvon_a = 1.8\nvon_b = 1.8\n"
                                    "rsw_eff_a = 47.0\nrsw_eff_b = 21.0\nheld_ratio_a = 3\nheld_ratio_b = 2\n")
    result = figures(run_post("nf", nf_dir, ENVIRONMENT))
    weight_a = 1.08 / (3 / 0.024) * (225 + 47.0)
    weight_b = 1.92 / (2 / 0.056) * (225 + 21.0)
    assert result["share_node_a"] == pytest.approx(weight_a / (weight_a + weight_b), rel=1e-4)
    assert result["f_held"] == pytest.approx(1 + AMPLIFIER / (SOURCE_SIDE - 0.64 + 0.96), rel=1e-4)


def test_nf_on_the_drawn_core(nf_dir):
    columns = [("frequency", F_IF), ("frequency", F_IF), *DRAWN_NOISE.items()]
    write_wrdata(nf_dir / "nf_noise.dat", [(name, [value]) for name, value in columns])
    (nf_dir / "cells.spice").write_text(DRAWN_CORE)
    result = figures(run_post("nf", nf_dir, ENVIRONMENT))

    # held fingers x0 and x1 take rext_a's noise together (0.36), x2 is a switch of phase 1,
    # quad B's held switch takes rext_b's (0.64): source side 9 + 0.36 + 0.09 + 0.64 + 1.08
    # + 1.92 = 13.09, amplifier 4 + 1 + 2 + 2 + 0.25 + 1 = 10.25
    assert result["f_held"] == pytest.approx(1 + 10.25 / 13.09, rel=1e-4)
    assert result["share_m1"] == pytest.approx(5 / 23.34, rel=1e-4)
    assert result["share_m2"] == pytest.approx(4 / 23.34, rel=1e-4)


def test_nf_without_its_netlist_fails(nf_dir):
    (nf_dir / "cells.spice").unlink()
    result = run_post("nf", nf_dir, ENVIRONMENT)
    assert result.returncode != 0
    assert "cells.spice" in result.stderr


def test_nf_classification_options(nf_dir):
    result = figures(run_post("nf", nf_dir, ENVIRONMENT, "--m1", ".xm1n.", "--m2", ".xm2.,.xrf."))
    assert result["share_m1"] == pytest.approx(4 / 23)
    assert result["share_m2"] == pytest.approx(5 / 23)

    result = run_post("nf", nf_dir, ENVIRONMENT, "--source", "rsource")
    assert result.returncode != 0
    assert "rsource" in result.stderr


def test_nf_bad_inputs_fail(nf_dir):
    (nf_dir / "run.log").write_text("balun_loss_db = 1.2\nvon_a = 1.8\n")
    result = run_post("nf", nf_dir, ENVIRONMENT)
    assert result.returncode != 0
    assert "von_b" in result.stderr

    (nf_dir / "run.log").write_text("balun_loss_db = 1.2\nvon_a = 1.8\nvon_b = 1.8\n"
                                    "rsw_eff_a = -47.0\nrsw_eff_b = 21.0\nheld_ratio_a = 3\nheld_ratio_b = 3\n")
    result = run_post("nf", nf_dir, ENVIRONMENT)
    assert result.returncode != 0
    assert "rsw_eff_a" in result.stderr

    result = run_post("nf", nf_dir, {key: value for key, value in ENVIRONMENT.items() if key != "SIGNOFF_TEMP"})
    assert result.returncode != 0
    assert "SIGNOFF_TEMP" in result.stderr


@pytest.mark.parametrize("limit, passed", [(6.5, 1.0), (5.0, 0.0)])
def test_nf_mismatch(nf_dir, limit, passed):
    result = figures(run_post("nf_mismatch", nf_dir, dict(ENVIRONMENT, SIGNOFF_NF_SAMPLE_MAX_DB=limit)))
    assert 5.0 < result["nf_db"] < 6.5
    assert result["nf_pass"] == passed


@pytest.mark.parametrize("limit", [None, "ten"])
def test_nf_mismatch_without_limit_fails(nf_dir, limit):
    environment = dict(ENVIRONMENT) if limit is None else dict(ENVIRONMENT, SIGNOFF_NF_SAMPLE_MAX_DB=limit)
    result = run_post("nf_mismatch", nf_dir, environment)
    assert result.returncode != 0
    assert "SIGNOFF_NF_SAMPLE_MAX_DB" in result.stderr
    assert result.stdout == ""

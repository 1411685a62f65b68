import math
import os
import shutil
from pathlib import Path

import numpy as np
import pytest
from conftest import CASES, ROOT, write_wrdata

from rxmeas import MeasurementError
from rxmeas.files import read_scalars, read_wrdata
from rxmeas.blocks import (TERMS, admittance, capacitance, fit_cubic, fit_table, input_capacitor,
                           phase_parameters, phase_tables, rf_wiring, run_phase, slope_at_zero)
from rxmeas.model import table_ranges, table_values
from rxmeas.netlist import instance, spice_number

# unequal in every term, and of other sizes in u than in w
KNOWN = {"00": 1.5e-4, "10": 3.1e-3, "01": -7.0e-4, "20": 2.3e-2, "11": -5.3e-3, "02": 4.1e-4,
         "30": -9.7e-2, "21": 6.2e-3, "12": -2.9e-3, "03": 1.3e-4}


def cubic(u, w, coefficients=KNOWN):
    return sum(value * u ** int(term[0]) * w ** int(term[1]) for term, value in coefficients.items())


def grid(u_span=0.06, w_span=0.45, u_count=7, w_count=9):
    u, w = np.meshgrid(np.linspace(-u_span, u_span, u_count), np.linspace(-w_span, w_span, w_count))
    return u.ravel(), w.ravel()


def fourth_order(u):
    """A quartic in u that every cubic misses on the levels of u: orthogonal to them in the fit."""
    levels = np.unique(u)
    basis, _ = np.linalg.qr(np.vander(levels, 5, increasing=True))
    shape = basis[:, 4] / np.max(np.abs(basis[:, 4]))
    return np.interp(u, levels, shape)


# cubic fit

def test_fit_recovers_known_coefficients():
    u, w = grid()
    coefficients, residual = fit_cubic(u, w, cubic(u, w))
    for term in TERMS:
        assert coefficients[term] == pytest.approx(KNOWN[term], rel=1e-6), term
    assert residual < 1e-9


def test_fit_reads_its_table_by_column_name(tmp_path):
    u, w = grid()
    write_wrdata(tmp_path / "a1.dat", {"v-sweep": u, "x": u, "y": w, "i_y": cubic(u, w), "i_x": 0 * u + 1})
    coefficients, _, _ = fit_table(tmp_path / "a1.dat", "x", "y", "i_y")
    assert coefficients["30"] == pytest.approx(KNOWN["30"], rel=1e-6)
    assert coefficients["03"] == pytest.approx(KNOWN["03"], rel=1e-6)

    # the same table read with its variables swapped gives other coefficients
    swapped, _, _ = fit_table(tmp_path / "a1.dat", "y", "x", "i_y")
    assert swapped["30"] == pytest.approx(KNOWN["03"], rel=1e-6)
    assert swapped["12"] == pytest.approx(KNOWN["21"], rel=1e-6)


@pytest.mark.parametrize("sign", [1, -1])
def test_worst_residual_against_largest_current(sign):
    u, w = grid()
    clean = cubic(u, w)
    for share, passes in [(0.015, True), (0.025, False)]:
        miss = sign * share * np.max(np.abs(clean)) * fourth_order(u)
        current = clean + miss
        expected = np.max(np.abs(miss)) / np.max(np.abs(current))
        if passes:
            coefficients, residual = fit_cubic(u, w, current)
            assert residual == pytest.approx(expected, rel=1e-6)
            assert coefficients["10"] == pytest.approx(KNOWN["10"], rel=1e-6)
        else:
            with pytest.raises(MeasurementError, match=f"misses by {100 * expected:.2f}%"):
                fit_cubic(u, w, current)


def test_slope_of_a_sweep(tmp_path):
    z = np.linspace(-0.3, 0.3, 61)
    write_wrdata(tmp_path / "a2_z.dat", {"v-sweep": z, "z": z, "i_z": 1.4e-4 + 4.7e-5 * z - 2e-5 * z ** 2 + 3e-5 * z ** 3})
    slope, residual = slope_at_zero(tmp_path / "a2_z.dat", "z", "i_z")
    assert slope == pytest.approx(4.7e-5, rel=1e-6)
    assert residual < 1e-9


@pytest.mark.parametrize("change, message", [
    (lambda u, w, i: (u[:9], w[:9], i[:9]), "9 points for 10 coefficients"),
    (lambda u, w, i: (np.round(u / 0.06) * 0.06, w, i), "variable 1 takes fewer than 4 values"),
    (lambda u, w, i: (u, w, np.where(u == u[5], np.nan, i)), "not finite"),
    (lambda u, w, i: (u, w, 0 * i), "zero everywhere"),
    (lambda u, w, i: (u, w[:-1], i), "differ in length"),
])
def test_unusable_tables_fail(change, message):
    u, w = grid()
    with pytest.raises(MeasurementError, match=message):
        fit_cubic(*change(u, w, cubic(u, w)))


# AC tables

def write_ac(path, frequency, y, voltage=0.5 + 0.2j):
    current = y * voltage
    write_wrdata(path, {"frequency": [frequency], "v_re": [voltage.real], "v_im": [voltage.imag],
                        "i_re": [current.real], "i_im": [current.imag]})


@pytest.mark.parametrize("frequency", [1e8, 1e7])
def test_capacitance_from_ac_table(tmp_path, frequency):
    y = 3e-4 + 1j * 2 * math.pi * frequency * 12e-15
    write_ac(tmp_path / "ac.dat", frequency, y)
    assert capacitance(tmp_path / "ac.dat") == pytest.approx(12e-15, rel=1e-6, abs=0)
    assert admittance(tmp_path / "ac.dat")[1].real == pytest.approx(3e-4, rel=1e-6)


@pytest.mark.parametrize("text, message", [
    ("frequency v_re v_im i_re\n1e8 1 0 1e-3\n", "no column i_im"),
    ("frequency v_re v_im i_re i_im\n1e8 1 0 1e-3 1e-4\n2e8 1 0 1e-3 2e-4\n", "2 frequencies"),
    ("frequency v_re v_im i_re i_im\n1e8 0 0 1e-3 1e-4\n", "no drive voltage"),
    ("frequency v_re v_im i_re i_im\n1e8 1 0 nan 1e-4\n", "not a finite number"),
])
def test_garbled_ac_table_fails(tmp_path, text, message):
    (tmp_path / "ac.dat").write_text(text)
    with pytest.raises(MeasurementError, match=message):
        capacitance(tmp_path / "ac.dat")


# a whole run folder

QUIESCENT = {"x1_q": 0.839, "y1_q": 0.838, "x2_q": 0.001, "z_q": 0.414, "vb2_q": 0.607, "vbp_q": 0.608}
GM2 = 2.4e-3
# every port its own capacitance, so that a file read for another port shows
PORTS = {"a1_x": 1e-15, "a1_y": 2e-15, "a2_x1": 3e-15, "a2_x2": 4e-15, "a2_z": 5e-15, "m3_y": 6e-15,
         "m3_z": 7e-15, "qa_x": 8e-15, "qa_rf": 9e-15, "qb_x": 10e-15, "qb_rf": 11e-15, "cin": 12e-15}


@pytest.fixture
def run_folder(tmp_path):
    (tmp_path / "quiescent.txt").write_text("".join(f"{name} = {value:.7e}\n" for name, value in QUIESCENT.items()))

    u, w = grid()
    scaled = {term: 2 * value for term, value in KNOWN.items()}
    write_wrdata(tmp_path / "a1.dat", {"v-sweep": u, "x": u, "y": w, "i_x": cubic(u, w), "i_y": cubic(u, w, scaled)})
    write_wrdata(tmp_path / "m3.dat", {"v-sweep": w, "y": w, "z": u, "i_z": cubic(w, u)})
    a2 = dict(KNOWN, **{"10": GM2})
    write_wrdata(tmp_path / "a2.dat", {"v-sweep": u, "g": u, "s": w, "i_z": cubic(u, w, a2)})
    z = np.linspace(-0.3, 0.3, 61)
    write_wrdata(tmp_path / "a2_z.dat", {"v-sweep": z, "z": z, "i_z": 1.5e-4 + 4.7e-5 * z})

    for port, farads in PORTS.items():
        write_ac(tmp_path / f"ac_{port}.dat", 1e8, 1e-4 + 1j * 2 * math.pi * 1e8 * farads)
    write_ac(tmp_path / "ac_kc.dat", 1e7, (0.93 + 0.4j) * GM2)
    return tmp_path


def test_phase_parameters_from_a_run_folder(run_folder):
    parameters = phase_parameters(run_folder)
    for name, value in QUIESCENT.items():
        assert parameters[name] == pytest.approx(value, rel=1e-6)
    assert parameters["a1_x_21"] == pytest.approx(KNOWN["21"], rel=1e-6)
    assert parameters["a1_y_21"] == pytest.approx(2 * KNOWN["21"], rel=1e-6)
    assert parameters["m3_z_21"] == pytest.approx(KNOWN["21"], rel=1e-6)
    assert parameters["a2_z_10"] == pytest.approx(GM2, rel=1e-6)
    assert parameters["a2_z_01"] == pytest.approx(KNOWN["01"], rel=1e-6)
    assert parameters["a2_z_z"] == pytest.approx(4.7e-5, rel=1e-6)
    assert parameters["a2_kc"] == pytest.approx(0.93, rel=1e-6)
    for port, farads in PORTS.items():
        name = "c_in" if port == "cin" else f"c_{port}"
        assert parameters[name] == pytest.approx(farads, rel=1e-6, abs=0), name


@pytest.mark.parametrize("damage, message", [
    (lambda folder: (folder / "quiescent.txt").unlink(), "quiescent.txt: No such file"),
    (lambda folder: (folder / "ac_qb_rf.dat").unlink(), "ac_qb_rf.dat: No such file"),
    (lambda folder: (folder / "quiescent.txt").write_text("x1_q = 0.8\n"), "no line 'y1_q = ...'"),
    (lambda folder: (folder / "m3.dat").write_text("v-sweep y z\n0 0 0\n"), "no column i_z"),
    (lambda folder: (folder / "a2_z.dat").write_text("v-sweep z i_z\n0 0 nan\n"), "not a finite number"),
    (lambda folder: write_ac(folder / "ac_m3_y.dat", 1e8, 1e-4 - 1e-6j), "c_m3_y is -"),
])
def test_damaged_run_folder_fails(run_folder, damage, message):
    damage(run_folder)
    with pytest.raises(MeasurementError, match=message):
        phase_parameters(run_folder)


# netlists

WIRING = CASES / "wiring"


def test_wiring_from_small_netlists():
    wiring = rf_wiring(WIRING)
    assert wiring["c_s1_wire"] == pytest.approx(100e-15, rel=1e-9, abs=0)
    assert wiring["c_rfb_wire"] == pytest.approx(21e-15, rel=1e-9, abs=0)
    assert wiring["c_x2_wire"] == pytest.approx(26e-15, rel=1e-9, abs=0)
    assert wiring["c_out_wire"] == pytest.approx(11e-15, rel=1e-9, abs=0)


def test_changed_netlist_changes_the_wiring(tmp_path):
    shutil.copytree(WIRING, tmp_path, dirs_exist_ok=True)
    path = tmp_path / "netlist" / "rx_frontend.spice"
    path.write_text(path.read_text().replace("cw_rfb rfb vss 21f", "cw_rfb rfb vss 35f\ncw_rfb2 rfb vss 4f", 1))
    assert rf_wiring(tmp_path)["c_rfb_wire"] == pytest.approx(39e-15, rel=1e-9, abs=0)


def test_input_capacitor_as_placed():
    assert instance(WIRING / "netlist" / "rx_top.spice", "rx_top", "xcin") == (
        ("rf_a", "rfa"), "sky130_fd_pr__cap_mim_m3_1", ("w=20", "l=25", "m=3"))
    assert input_capacitor(WIRING).splitlines() == [
        ".subckt c_in a b", "xcin a b sky130_fd_pr__cap_mim_m3_1 w=20 l=25 m=3", ".ends c_in"]


@pytest.mark.parametrize("text, message", [
    ("", "no subcircuit rx_frontend"),
    (".subckt rx_frontend rfb vss\ncw_rfb rfb vss {cw}\n.ends\n", "no plain value: {cw}"),
    (".subckt rx_frontend rfb vss\ncw_rfb rfb vss 20f m=2\n.ends\n", "not read"),
    (".subckt rx_frontend rfb vss\nxq rfb vss q\n.ends\n", "no capacitor on net rfb"),
    (".subckt rx_frontend rfb vss\ncw_rfb rfb vss 20f\n", "no .ends"),
])
def test_garbled_netlist_fails(tmp_path, text, message):
    (tmp_path / "netlist").mkdir()
    shutil.copy(WIRING / "netlist" / "rx_top.spice", tmp_path / "netlist")
    (tmp_path / "netlist" / "rx_frontend.spice").write_text(text)
    with pytest.raises(MeasurementError, match=message):
        rf_wiring(tmp_path)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(MeasurementError, match="rx_top.spice: No such file"):
        rf_wiring(tmp_path)
    with pytest.raises(MeasurementError, match="no instance xcin"):
        instance(WIRING / "netlist" / "rx_frontend.spice", "rx_frontend", "xcin")


@pytest.mark.parametrize("text, value", [("30f", 30e-15), ("0.07p", 70e-15), ("2meg", 2e6), ("26fF", 26e-15),
                                         ("1.5e-12", 1.5e-12), ("3m", 3e-3)])
def test_spice_numbers(text, value):
    assert spice_number(text) == pytest.approx(value, rel=1e-9, abs=0)


# the real cells at the typical corner

CELLS = ["a1_amp", "a2_stage", "m3_combiner", "bias", "switch_quad_a", "switch_quad_b"]


def typical_header(path):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        pytest.fail("PDK_ROOT is not set")
    combined = Path(pdk) / "sky130A" / "libs.tech" / "combined"
    includes = ["continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice",
                "continuous/parameters_cap_nom.spice", "continuous/models_global.spice",
                "continuous/models_fet.spice", "continuous/models_bjt.spice", "continuous/models_diodes.spice",
                "continuous/models_resistors.spice", "continuous/models_capacitors.spice", "corners/tt.spice",
                "corners/tt/specialized_cells.spice", "rescap/res_typical__cap_typical.spice",
                "rescap/res_typical__cap_typical__lin.spice"]
    lines = ["* tt", ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {combined / include}" for include in includes]
    lines += [".option seed=1", ".temp 27", ".param vdd=1.8", ".param f_if=10e6"]
    Path(path).write_text("\n".join(lines) + "\n")
    return path


def test_deck_on_the_cells_at_typical(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    header = typical_header(tmp_path / "header.spice")
    cells = tmp_path / "cells.spice"
    cells.write_text("\n".join((ROOT / "build" / "netlist" / f"{cell}.spice").read_text() for cell in CELLS))
    run = tmp_path / "run"
    run.mkdir()
    run_phase(run, 186.0, header, cells)

    # no DC flows through Rf, and M2's current returns through r_return
    levels = read_scalars(run / "quiescent.txt", ["x1_q", "y1_q", "x2_q", "z_q"])
    assert levels["y1_q"] == pytest.approx(levels["x1_q"], abs=1e-6)
    assert 0.6 < levels["x1_q"] < 1.1
    assert 0.005 < levels["x2_q"] < 0.05
    assert 0.2 < levels["z_q"] < 1.0

    # a1_amp's x port sees Rf alone at DC, which the AC table confirms
    a1_x, residual, _ = fit_table(run / "a1.dat", "x", "y", "i_x")
    assert a1_x["10"] > 0
    assert a1_x["01"] == pytest.approx(-a1_x["10"], rel=1e-3)
    assert a1_x["10"] == pytest.approx(admittance(run / "ac_a1_x.dat")[1].real, rel=0.01)
    assert residual < 0.02

    # M2's drain current leaves z through M3 and its source: the two sum to zero
    def at_quiescence(table, first, second):
        columns = read_wrdata(run / table, [first, second, "i_z"])
        point = np.argmin(np.abs(columns[first]) + np.abs(columns[second]))
        return columns["i_z"][point]
    i_a2 = at_quiescence("a2.dat", "g", "s")
    assert i_a2 > 10e-6
    assert at_quiescence("m3.dat", "y", "z") == pytest.approx(-i_a2, rel=1e-3)

    # C_in and each C_bb are four 30 x 30 um MIM plates
    c_in = capacitance(run / "ac_cin.dat")
    assert 6e-12 < c_in < 9e-12
    for port in ("qa_x", "qb_x"):
        assert c_in < capacitance(run / f"ac_{port}.dat") < 1.1 * c_in
    for port in ("qa_rf", "qb_rf", "a1_x", "a1_y", "a2_x1", "a2_x2", "a2_z", "m3_y", "m3_z"):
        assert 1e-15 < capacitance(run / f"ac_{port}.dat") < 0.5e-12, port
    assert admittance(run / "ac_kc.dat")[1].real > 0

    # the wide tables hold each node of a large-signal run from rail to rail at the P1dB level
    circuit = table_values(phase_tables(run))
    circuit["a2_kc"] = admittance(run / "ac_kc.dat")[1].real / fit_table(run / "a2.dat", "g", "s", "i_z")[0]["10"]
    ranges = table_ranges(circuit)
    assert ranges["x1"][0] <= -0.45 and ranges["x1"][1] >= 0.45
    assert ranges["x2"][0] <= -0.45 and ranges["x2"][1] >= 0.45
    assert ranges["y1"][0] <= -levels["y1_q"] and ranges["y1"][1] >= 0.9
    assert ranges["z"][0] <= -levels["z_q"] + 0.3 and ranges["z"][1] >= 1.8 - levels["z_q"] - 0.1


def test_grid_table_orders_a_sweep_by_both_variables():
    from rxmeas.blocks import grid_table
    first, second = np.meshgrid([-0.1, 0.0, 0.1], [-0.2, 0.0, 0.2, 0.4], indexing="ij")
    current = 3 * first + 0.5 * second
    order = np.random.default_rng(1).permutation(first.size)
    u, w, grid = grid_table(first.ravel()[order], second.ravel()[order], current.ravel()[order])
    assert list(u) == pytest.approx([-0.1, 0.0, 0.1])
    assert list(w) == pytest.approx([-0.2, 0.0, 0.2, 0.4])
    assert grid[2, 3] == pytest.approx(3 * 0.1 + 0.5 * 0.4)
    assert grid[0, 3] == pytest.approx(-0.3 + 0.2)


def test_grid_table_with_a_missing_point_fails():
    from rxmeas.blocks import grid_table
    first, second = np.meshgrid([-0.1, 0.0, 0.1], [-0.2, 0.0, 0.2], indexing="ij")
    with pytest.raises(MeasurementError):
        grid_table(first.ravel()[1:], second.ravel()[1:], np.ones(8))
    with pytest.raises(MeasurementError):
        grid_table([0.0, 0.1, 0.3], [0.0, 0.0, 0.0], [1.0, 2.0, 3.0])


def test_fit_falls_back_to_the_largest_share_that_holds(tmp_path):
    first, second = np.meshgrid(np.linspace(-0.1, 0.1, 21), np.linspace(-0.2, 0.2, 21), indexing="ij")
    # a cubic with an exponential edge beyond half the first variable's span
    current = 1e-3 * first + 2e-4 * second + 1e-3 * np.where(first > 0.05, np.expm1((first - 0.05) / 0.01), 0)
    write_wrdata(tmp_path / "edge.dat", {"x": first.ravel(), "y": second.ravel(), "i": current.ravel()})
    coefficients, residual, spans = fit_table(tmp_path / "edge.dat", "x", "y", "i")
    assert spans[0] == pytest.approx(0.05)
    assert spans[1] == pytest.approx(0.1)
    assert coefficients["10"] == pytest.approx(1e-3, rel=1e-3)
    assert residual <= 0.02


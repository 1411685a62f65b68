import pytest

from rxmeas import MeasurementError
from rxmeas.wiring import Network, core_paths, main, on_net, wiring_figures

NATIVE = "sky130_fd_pr__nfet_03v3_nvt"
MIM = "sky130_fd_pr__cap_mim_m3_1"


def phase_lines(phase, cbb, cc, a1, gate):
    """One phase of a drawn quad A as Magic writes it with resistance: the switch on x1.t0,
    a hub n1 0.5 ohm away, and each end behind its own resistor from the hub; the A1 gates
    behind two resistors of 2 a1 in parallel; the driver's two output devices join at ga.n0."""
    x, g = f"x1_{phase}", f"ga{phase}"
    return [
        f"X{phase}0 rf_a.t{phase} {g}.t0 {x}.t0 vss {NATIVE} w=6 l=0.5",
        f"X{phase}1 {x}.t1 vss.t0 {MIM} w=30 l=30",
        f"X{phase}2 xa2_{phase}_g.t0 {x}.t2 {MIM} w=30 l=30",
        f"X{phase}3 y1_{phase} {x}.t3 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15",
        f"X{phase}4 y1_{phase} {x}.t4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35",
        f"X{phase}5 vdd_lo lo_in{phase} {g}.t1 vdd_lo sky130_fd_pr__pfet_01v8 w=40 l=0.15",
        f"X{phase}6 {g}.t2 lo_in{phase} vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15",
        f"X{phase}7 {g}.t0 {g}.t0 lo_in{(phase + 1) % 4} vss sky130_fd_pr__nfet_01v8 w=24 l=0.15",
        f"R{phase}0 {x}.t0 {x}.n1 0.5",
        f"R{phase}1 {x}.n1 {x}.t1 {cbb - 0.5}",
        f"R{phase}2 {x}.n1 {x}.t2 {cc - 0.5}",
        f"R{phase}3 {x}.n1 {x}.n2 {2 * (a1 - 0.5)}",
        f"R{phase}4 {x}.n1 {x}.n2 {2 * (a1 - 0.5)}",
        f"R{phase}5 {x}.n2 {x}.t3 1e-3",
        f"R{phase}6 {x}.n2 {x}.t4 1e-3",
        f"R{phase}7 {g}.t1 {g}.n0 {2 * gate}",
        f"R{phase}8 {g}.t2 {g}.n0 {2 * gate}",
        f"R{phase}9 {g}.n0 {g}.t0 {gate}",
        f"R{phase}a rf_a rf_a.t{phase} {4 * (phase + 1)}",
    ]


CBB = (2.0, 3.0, 2.5, 1.0)


def write_core(path, cbb=CBB, extra=(), drop=None):
    lines = ["* rx_core, extracted by Magic", ".subckt rx_core_flat rf_a lo_in0 lo_in1 lo_in2 lo_in3 vss vdd vdd_lo"]
    for phase in range(4):
        lines += phase_lines(phase, cbb[phase], 3.0 + phase, 4.0, 5.0 + phase)
    lines += list(extra)
    if drop:
        lines = [line for line in lines if not line.startswith(drop)]
    lines.append(".ends rx_core_flat")
    path.write_text("\n".join(lines) + "\n")
    return path


def test_paths_known_answer(tmp_path):
    paths = core_paths(Network(write_core(tmp_path / "core.spice"), "rx_core_flat"))
    for phase in range(4):
        assert paths[f"r_cbb_{phase}_ohm"] == pytest.approx(CBB[phase], rel=1e-6)
        assert paths[f"r_cc_{phase}_ohm"] == pytest.approx(3.0 + phase, rel=1e-6)
        assert paths[f"r_a1_{phase}_ohm"] == pytest.approx(4.0, rel=1e-3)
        # the driver's two devices joined: 2 g in parallel with 2 g, then g
        assert paths[f"r_gate_{phase}_ohm"] == pytest.approx(2 * (5.0 + phase), rel=1e-6)
    # the rf pin reaches the four switches through 4, 8, 12 and 16 ohm joined at the far end
    assert paths["r_rf_ohm"] == pytest.approx(1 / (1 / 4 + 1 / 8 + 1 / 12 + 1 / 16), rel=1e-6)


@pytest.mark.parametrize("cbb, pair, worst", [((2.0, 3.0, 2.5, 1.0), "q", 2.0), ((1.0, 3.0, 4.0, 2.5), "i", 3.0)])
def test_worst_of_phases_and_pairs(tmp_path, cbb, pair, worst):
    figures = wiring_figures(core_paths(Network(write_core(tmp_path / "core.spice", cbb), "rx_core_flat")))
    assert figures["r_cbb_max_ohm"] == pytest.approx(max(cbb), rel=1e-6)
    assert figures[f"r_cbb_{pair}_pair_ohm"] == pytest.approx(worst, rel=1e-6)
    assert figures["r_pair_difference_max_ohm"] == pytest.approx(worst, rel=1e-6)
    assert figures["r_baseband_max_ohm"] == pytest.approx(max(max(cbb), 6.0), rel=1e-3)
    assert figures["r_gate_max_ohm"] == pytest.approx(16.0, rel=1e-6)


def test_net_pieces():
    assert on_net("x1_0.t3", "x1_0") and on_net("x1_0__a_1_2t3", "x1_0") and on_net("X1_0", "x1_0")
    assert not on_net("x1_01.t3", "x1_0") and not on_net("x1_1.t0", "x1_0")


def test_unjoined_groups_fail(tmp_path):
    path = write_core(tmp_path / "core.spice", drop="R01 ")
    with pytest.raises(MeasurementError, match="not joined"):
        core_paths(Network(path, "rx_core_flat"))


def test_missing_device_fails(tmp_path):
    path = write_core(tmp_path / "core.spice", drop="X22 ")
    with pytest.raises(MeasurementError, match="empty group"):
        core_paths(Network(path, "rx_core_flat"))


@pytest.mark.parametrize("line, message", [("Rbad x1_0.n1 x1_0.t1", "not read"),
                                           ("Rbad x1_0.n1 x1_0.t1 ten", "not a SPICE number"),
                                           ("Rbad x1_0.n1 x1_0.t1 -3", "of -3 ohm")])
def test_garbled_resistor_fails(tmp_path, line, message):
    with pytest.raises(MeasurementError, match=message):
        Network(write_core(tmp_path / "core.spice", extra=[line]), "rx_core_flat")


def test_capacitance_only_extraction_fails(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text(".subckt rx_core_flat rf_a vss\nX0 rf_a ga0 x1_0 vss nfet w=6 l=0.5\n.ends\n")
    with pytest.raises(MeasurementError, match="no resistors"):
        Network(path, "rx_core_flat")


def simulated_core(path, lines):
    path.write_text(".subckt rx_core rf_a vss\n" + "\n".join(lines) + "\n.ends rx_core\n")
    return path


def core_devices(phases=4, switch_width=6):
    """The core's devices as the benches simulate them, each phase's fingers merged."""
    lines = []
    for phase in range(phases):
        lines += [f"X{phase}0 rf_a ga{phase} x1_{phase} vss {NATIVE} w={switch_width} l=0.5 nf=1",
                  f"X{phase}1 x1_{phase} vss {MIM} w=30 l=30", f"X{phase}2 g x1_{phase} {MIM} w=30 l=30",
                  f"X{phase}3 y x1_{phase} vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1",
                  f"X{phase}4 y x1_{phase} vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 nf=1",
                  f"X{phase}5 vdd_lo l g vdd_lo sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=1",
                  f"X{phase}6 g l vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=1",
                  f"X{phase}7 g g l vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=1"]
    return lines


def test_command_reads_a_netlist(tmp_path, capsys):
    simulated = simulated_core(tmp_path / "cells.spice", core_devices())
    assert main(["--netlist", str(write_core(tmp_path / "core.spice")), "--subckt", "rx_core_flat",
                 "--simulated", str(simulated)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["r_cbb_q_pair_ohm"]) == pytest.approx(2.0, rel=1e-6)
    assert main(["--netlist", str(tmp_path / "absent.spice"), "--simulated", str(simulated)]) == 1


@pytest.mark.parametrize("devices", [core_devices(phases=3), core_devices(switch_width=12)])
def test_command_refuses_another_circuit(tmp_path, capsys, devices):
    simulated = simulated_core(tmp_path / "cells.spice", devices)
    assert main(["--netlist", str(write_core(tmp_path / "core.spice")), "--subckt", "rx_core_flat",
                 "--simulated", str(simulated)]) == 1
    assert "not the circuit" in capsys.readouterr().err


def test_command_needs_the_simulated_netlist(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert main(["--netlist", str(write_core(tmp_path / "core.spice")), "--subckt", "rx_core_flat"]) == 1
    assert "SIGNOFF_NETLIST" in capsys.readouterr().err

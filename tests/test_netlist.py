import pytest

from rxmeas import MeasurementError
from rxmeas.netlist import read_subckt, transistors

CORE = """* a flat core
.subckt core a b g vdd vss
X0 a g b vss sky130_fd_pr__nfet_03v3_nvt ad=0.87 pd=6.29
+ as=0.87 ps=6.29 w=6 l=0.5
X1 b g a vss sky130_fd_pr__nfet_03v3_nvt w=6 l=0.5
X2 a b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35
X3 a b sky130_fd_pr__cap_mim_m3_1 l=30 w=30
.ends
.subckt other a
X0 a a a a sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5
.ends
"""


@pytest.fixture
def core(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(CORE)
    return path


def test_instances_with_continuation_lines(core):
    devices = read_subckt(core, "core")
    assert devices[0] == ("X0", ("a", "g", "b", "vss"), "sky130_fd_pr__nfet_03v3_nvt")
    assert devices[3] == ("X3", ("a", "b"), "sky130_fd_pr__cap_mim_m3_1")
    assert len(devices) == 4
    assert len(read_subckt(core, "other")) == 1


def test_transistors_in_both_orders_of_drain_and_source(core):
    devices = read_subckt(core, "core")
    assert transistors(devices, "sky130_fd_pr__nfet_03v3_nvt", "g", ("a", "b")) == ["X0", "X1"]
    assert transistors(devices, "sky130_fd_pr__nfet_03v3_nvt", "g", ("b", "a")) == ["X0", "X1"]
    assert transistors(devices, "sky130_fd_pr__pfet_01v8_lvt", "b", ("a", "vdd")) == ["X2"]


def test_wrong_gate_or_model_finds_nothing(core):
    devices = read_subckt(core, "core")
    with pytest.raises(MeasurementError, match="gate on a"):
        transistors(devices, "sky130_fd_pr__nfet_03v3_nvt", "a", ("g", "b"))
    with pytest.raises(MeasurementError, match="nfet_01v8_lvt"):
        transistors(devices, "sky130_fd_pr__nfet_01v8_lvt", "g", ("a", "b"))


@pytest.mark.parametrize("text, message", [
    ("", "no subcircuit core"),
    (".subckt core a b\nX0 a b sky130_fd_pr__nfet_03v3_nvt\n", "no .ends"),
    (".subckt core a b\n.ends\n", "no instances"),
    (CORE + CORE, "defined twice"),
    (".subckt core a b\nX0 w=1\n.ends\n", "no nets"),
])
def test_garbled_netlists_fail(tmp_path, text, message):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    with pytest.raises(MeasurementError, match=message):
        read_subckt(path, "core")


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="cells.spice"):
        read_subckt(tmp_path / "cells.spice", "core")

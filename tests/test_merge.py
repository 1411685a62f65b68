import pytest

from rxmeas import MeasurementError
from rxmeas.merge import main, merge_fingers

NATIVE = "sky130_fd_pr__nfet_03v3_nvt"

# three fingers of one switch, drain and source alternating, as Magic writes them, and an
# edge finger that carries its net's whole outer diffusion
FINGERS = [
    f"X0 rf ga x1 vss {NATIVE} ad=1.74 pd=12.58 as=0.87 ps=6.29 w=6 l=0.5",
    f"X1 x1 ga rf vss {NATIVE} ad=0.87 pd=6.29 as=0.87 ps=6.29 w=6 l=0.5",
    f"X2 rf ga x1 vss {NATIVE} ad=0.87 pd=6.29 as=0.58 ps=4.29 w=6 l=0.5",
]


def device(line):
    fields = line.split()
    return fields[:6], dict(field.split("=") for field in fields[6:])


def test_fingers_join_with_their_diffusion():
    merged = merge_fingers([".subckt core rf x1 ga vss", *FINGERS, "C0 x1 vss 1.5f", ".ends"])
    assert merged[0] == ".subckt core rf x1 ga vss" and merged[-2:] == ["C0 x1 vss 1.5f", ".ends"]
    assert len(merged) == 4
    nets, parameters = device(merged[1])
    assert nets == ["X0", "rf", "ga", "x1", "vss", NATIVE]
    assert float(parameters["w"]) == pytest.approx(18) and int(parameters["nf"]) == 3
    # rf: 1.74 + 0.87 (X1's source) + 0.87; x1: 0.87 + 0.87 (X1's drain) + 0.58
    assert float(parameters["ad"]) == pytest.approx(3.48) and float(parameters["as"]) == pytest.approx(2.32)
    assert float(parameters["pd"]) == pytest.approx(12.58 + 6.29 + 6.29)
    assert float(parameters["ps"]) == pytest.approx(6.29 + 6.29 + 4.29)


def test_fingers_join_in_either_order():
    first = device(merge_fingers(FINGERS)[0])[1]
    second = device(merge_fingers(FINGERS[::-1])[0])[1]
    assert {key: float(value) for key, value in first.items()} == pytest.approx(
        {key: float(value) for key, value in second.items()} | {"ad": float(first["ad"]), "as": float(first["as"])})
    nets = device(merge_fingers(FINGERS[::-1])[0])[0]
    assert nets[1:4] == ["rf", "ga", "x1"]
    assert float(second["ad"]) == pytest.approx(3.48)


@pytest.mark.parametrize("other", [
    f"X3 rf gb x1 vss {NATIVE} ad=0.87 pd=6.29 as=0.87 ps=6.29 w=6 l=0.5",
    f"X3 rf ga x1 vss {NATIVE} ad=0.87 pd=6.29 as=0.87 ps=6.29 w=6 l=0.9",
    f"X3 rf ga x1 vss {NATIVE} ad=0.87 pd=6.29 as=0.87 ps=6.29 w=3 l=0.5",
    "X3 rf ga x1 vss sky130_fd_pr__nfet_01v8_lvt ad=0.87 pd=6.29 as=0.87 ps=6.29 w=6 l=0.5",
    f"X3 rf ga y1 vss {NATIVE} ad=0.87 pd=6.29 as=0.87 ps=6.29 w=6 l=0.5",
])
def test_unlike_devices_stay_apart(other):
    merged = merge_fingers([*FINGERS, other])
    assert len(merged) == 2
    assert merged[1].split()[:6] == other.split()[:6]
    assert "nf=1 " in merged[1]


def test_copies_and_fingers_count():
    merged = merge_fingers([f"X0 a g b vss {NATIVE} w=12 l=0.5 nf=2 m=2 ad=1 as=1 pd=4 ps=4",
                            f"X1 b g a vss {NATIVE} w=6 l=0.5 ad=1 as=1 pd=4 ps=4"])
    parameters = device(merged[0])[1]
    assert float(parameters["w"]) == pytest.approx(30) and int(parameters["nf"]) == 5


def test_other_instances_pass_through():
    lines = ["X9 top bottom sky130_fd_pr__cap_mim_m3_1 l=30 w=30", "X8 a b vss sky130_fd_pr__res_high_po_1p41 l=13"]
    assert merge_fingers(lines) == lines


@pytest.mark.parametrize("line, message", [(f"X0 a g b vss {NATIVE} l=0.5", "no w"),
                                           (f"X0 a g b vss {NATIVE} w=6 l=0.5 ad", "not read"),
                                           (f"X0 a g b vss {NATIVE} w=6 l=0.5 nf=1.5", "nf=1.5")])
def test_garbled_devices_fail(line, message):
    with pytest.raises(MeasurementError, match=message):
        merge_fingers([line])


def test_command(tmp_path):
    source = tmp_path / "flat.spice"
    source.write_text(".subckt core rf x1 ga vss\n" + "\n".join(FINGERS) + "\n.ends\n")
    assert main([str(source), "-o", str(tmp_path / "merged.spice")]) == 0
    assert (tmp_path / "merged.spice").read_text().count(NATIVE) == 1
    (tmp_path / "empty.spice").write_text("* nothing\n")
    assert main([str(tmp_path / "empty.spice"), "-o", str(tmp_path / "out.spice")]) == 1
    assert main([str(tmp_path / "absent.spice"), "-o", str(tmp_path / "out.spice")]) == 1

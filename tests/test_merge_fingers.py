# Finger merge of the extracted folders
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import merge_fingers  # noqa: E402

NETLIST = """* folders, extracted by Magic
.subckt folders D G S VSS
X0 S G D VSS sg13_lv_nmos ad=4p pd=20u as=2p ps=10u w=12u l=0.2u pre_layout=0
X1 D G S VSS sg13_lv_nmos ad=2p pd=10u as=4p ps=20u w=12u l=0.2u pre_layout=0
X2 VSS VSS VSS VSS sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=8u l=2u pre_layout=0
X3 D G S VSS sg13_lv_nmos ad=2p pd=10u as=4p ps=20u w=12u l=0.4u pre_layout=0
X4 D S VSS rppd l=7u w=0.5u b=0
C0 D VSS 1.5f
.ends
"""


def devices(text):
    return [line.split() for line in text.splitlines() if "sg13_lv_nmos" in line]


def parameters(fields):
    return dict(field.split("=", 1) for field in fields[6:])


def test_parallel_fingers_merge_with_mean_areas():
    print("merge: two fingers in opposite orientation")
    merged, (read, written, dropped) = merge_fingers.merge(NETLIST)
    assert (read, written, dropped) == (4, 2, 1)
    first = devices(merged)[0]
    assert first[1:5] == ["D", "G", "S", "VSS"]
    found = parameters(first)
    assert found["m"] == "2"
    assert found["w"] == "12u"
    # The source side holds 4p in both fingers once X0 is turned round
    assert float(found["as"]) == pytest.approx(4e-12)
    assert float(found["ad"]) == pytest.approx(2e-12)
    assert float(found["ps"]) == pytest.approx(20e-6)
    assert float(found["pd"]) == pytest.approx(10e-6)


def test_other_lengths_and_elements_stay_apart():
    print("merge: another length, a resistor and a capacitor")
    merged, _ = merge_fingers.merge(NETLIST)
    lengths = sorted(parameters(fields)["l"] for fields in devices(merged))
    assert lengths == ["0.2u", "0.4u"]
    assert "X4 D S VSS rppd l=7u w=0.5u b=0" in merged
    assert "C0 D VSS 1.5f" in merged
    assert "X2 " not in merged


def test_garbled_value_fails():
    print("merge: garbled width")
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(NETLIST.replace("ad=4p", "ad=4pp"))


def test_missing_subcircuit_fails():
    print("merge: no subcircuit")
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge("X0 D G S VSS sg13_lv_nmos w=1u l=1u\n")


def test_device_with_fingers_already_fails():
    print("merge: a device that already has m")
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(NETLIST.replace("l=0.4u pre_layout=0", "l=0.4u pre_layout=0 m=2"))


def test_missing_file_fails(tmp_path):
    print("merge: missing input file")
    assert merge_fingers.main(["merge_fingers.py", str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1

"""Offset split by cell group: netlist rewriting and figure reading"""
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import offset_groups  # noqa: E402
from offset_groups import GroupError  # noqa: E402

# Two cells: a pair with a load, and a ring with a continued line and a plain capacitor
TINY = """* tiny cells
.subckt pair INP INN OUT VDD VSS
xinp OUT INP TAIL VSS sg13_lv_nmos w=4u l=1u ng=2
xinn OUTB INN TAIL VSS sg13_lv_nmos w=4u l=1u ng=2
xload VDD OUT VSS rppd w=1u l=10u
xmirror VDD VDD OUT VDD sg13_lv_pmos w=2u l=1u
cwire OUT VSS 2f
.ends pair
.subckt ring A B VSS
xsegment A B VSS rppd
+ w=0.5u l=19u
xinner A B VSS pair
rplain A B 1k
.ends ring
"""


def switched_lines(text):
    """Return the instance names that carry mm_ok=0"""
    names = []
    lines = text.split("\n")
    for index, line in enumerate(lines):
        if line.rstrip().endswith("mm_ok=0"):
            # A continued instance carries the switch on its last line
            start = index
            while lines[start].startswith("+"):
                start -= 1
            names.append(lines[start].split()[0])
    return names


def test_keep_pair_switches_off_the_ring_alone():
    print("offset groups: keep the pair")
    text, switched = offset_groups.switch_off_mismatch(TINY, ["pair"])
    assert switched_lines(text) == ["xsegment"]
    assert switched == {"pair": 0, "ring": 1}
    # The continued line ends in the switch; the subcircuit call and the plain R stay
    assert "+ w=0.5u l=19u mm_ok=0" in text
    assert "xinner A B VSS pair\n" in text
    assert "rplain A B 1k\n" in text


def test_keep_ring_switches_off_every_pair_device():
    print("offset groups: keep the ring")
    text, switched = offset_groups.switch_off_mismatch(TINY, ["ring"])
    assert switched_lines(text) == ["xinp", "xinn", "xload", "xmirror"]
    assert switched == {"pair": 4, "ring": 0}
    assert "cwire OUT VSS 2f\n" in text


def test_keep_both_changes_nothing():
    print("offset groups: keep both")
    text, switched = offset_groups.switch_off_mismatch(TINY, ["PAIR", "ring"])
    assert text == TINY
    assert sum(switched.values()) == 0


@pytest.mark.parametrize("netlist, message", [
    ("", "no subcircuit"),
    (TINY.replace(".ends ring\n", ""), "has no .ends"),
    (TINY.replace(".ends pair\n", ""), "opens inside"),
    (TINY + ".ends\n", ".ends without"),
    (TINY.replace("xload VDD OUT VSS rppd w=1u l=10u", "xload VDD OUT VSS rppd w=1u l=10u mm_ok=1"),
     "already sets mm_ok"),
    (TINY.replace("xload VDD OUT VSS rppd", "xload rppd"), "no nodes"),
    ("xlone A B VSS rppd w=1u l=1u\n" + TINY, "outside every subcircuit"),
    ("+ w=1u\n" + TINY, "continuation"),
    (TINY + TINY, "defined twice"),
])
def test_garbled_netlist_fails(netlist, message):
    print(f"offset groups: garbled netlist, expect '{message}'")
    with pytest.raises(GroupError, match=message):
        offset_groups.switch_off_mismatch(netlist, ["pair"])


def test_missing_cell_fails():
    print("offset groups: a kept cell not in the netlist")
    with pytest.raises(GroupError, match="not in the netlist"):
        offset_groups.switch_off_mismatch(TINY, ["pair", "folders"])


def test_cell_outside_every_group_fails():
    print("offset groups: a cell outside every group")
    cells = "".join(f".subckt {cell} A\n.ends\n" for _, group in offset_groups.GROUPS
                    for cell in group)
    offset_groups.check_cells(cells)
    with pytest.raises(GroupError, match="belong to no group"):
        offset_groups.check_cells(cells + ".subckt extra A\n.ends\n")
    with pytest.raises(GroupError, match="not in the netlist"):
        offset_groups.check_cells(cells.replace(".subckt avgring A\n.ends\n", ""))


def test_figure_known_answer():
    print("offset groups: read a figure")
    log = "Note: something\nvos_mv = -3.25e+00\nngspice done\n"
    assert offset_groups.read_figure(log) == pytest.approx(-3.25, abs=1e-12)


@pytest.mark.parametrize("log, message", [
    ("ngspice done\n", "no vos_mv"),
    ("offset: the search ended at a bracket end; no figure\n", "bracket end"),
    ("vos_mv = 1.0\nvos_mv = 2.0\n", "2 vos_mv"),
    ("vos_mv = 1.0.3\n", "garbled"),
    ("vos_mv = nan\n", "not finite"),
    ("Error: no such vector vfinal\nvos_mv = 1.0\n", "ngspice reported"),
    ("doAnalyses: TRAN:  Timestep too small\nvos_mv = 1.0\n", "ngspice reported"),
])
def test_garbled_log_fails(log, message):
    print(f"offset groups: garbled log, expect '{message}'")
    with pytest.raises(GroupError, match=message):
        offset_groups.read_figure(log)


def test_deck_wraps_the_offset_bench(tmp_path):
    print("offset groups: deck around header and netlist")
    deck = offset_groups.offset_deck("/run/header.spice", "/run/cells.spice", root="/project")
    lines = deck.split("\n")
    assert lines[1] == ".include /run/header.spice"
    assert lines[2] == ".include /run/cells.spice"
    assert ".include /project/spice/core.spice" in deck
    assert "$ROOT" not in deck
    assert "echo \"vos_mv = $&vos\"" in deck

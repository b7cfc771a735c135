# Offset bench on a stand-in core
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def run_offset(tmp_path, shift_mv):
    """Run the offset deck on the stand-in core; return its output."""
    deck = (ROOT / "benches" / "offset.sp").read_text()
    standin = ROOT / "tests" / "cases" / "offset_standin_core.spice"
    assert "$ROOT/spice/core.spice" in deck
    deck = deck.replace("$ROOT/spice/core.spice", str(standin)).replace("$ROOT", str(ROOT))

    # Put the corner's parameters where signoff would
    title, rest = deck.split("\n", 1)
    params = f".param vdd=1.2 vrefn=0.65 vrefp=1.05 shift_mv={shift_mv}\n"
    (tmp_path / "offset.sp").write_text(title + "\n" + params + rest)
    print(f"offset bench: stand-in shift {shift_mv} mV")
    result = subprocess.run(["ngspice", "-b", "offset.sp"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=300)
    return result.stdout + result.stderr


def figure(output):
    found = re.findall(r"^vos_mv = (\S+)", output, re.MULTILINE)
    return float(found[0]) if found else None


@pytest.mark.parametrize("shift_mv", [0.7, -3.1, 31.0, -49.5])
def test_offset_found(tmp_path, shift_mv):
    vos = figure(run_offset(tmp_path, shift_mv))
    assert vos is not None
    # Eight decisions over 16 LSB leave 1/16 LSB, 0.39 mV, read at its middle
    assert abs(vos - shift_mv) < 0.2


def test_offset_at_bracket_edge_gives_no_figure(tmp_path):
    # A transition inside the last step at the top end cannot be told from one beyond it
    output = run_offset(tmp_path, 49.9)
    assert figure(output) is None
    assert "no figure" in output


@pytest.mark.parametrize("shift_mv", [60.0, -55.0])
def test_offset_beyond_bracket_gives_no_figure(tmp_path, shift_mv):
    output = run_offset(tmp_path, shift_mv)
    assert figure(output) is None
    assert "no figure" in output

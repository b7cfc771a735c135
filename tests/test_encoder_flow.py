"""Encoder flow bench: report parsing, ramp stimulus and failures"""
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import encoder_flow  # noqa: E402
import measure  # noqa: E402
from model import encoder  # noqa: E402

SCRIPT = os.path.join(ROOT, "benches", "encoder_flow.py")

# Timing report in the layout of benches/encoder_timing.tcl, slacks changed from a slow run
ANNOTATION = """annotation begin
Found 3 unannotated drivers.
 clkload0/X
 clkload1/X
 clkload2/Y
Found 0 partially unannotated drivers.
annotation end
check begin
check end
"""

EDGES = """edge rise fall max 2.288260 fine_q[12]$_DFF_NN0_/RESET_B
edge rise fall max 0.935539 fine_q[0]$_DFF_NN0_/D
edge rise fall min 5.152996 fine_q[6]$_DFF_NN0_/RESET_B
edge rise fall min 4.780763 fine_q[6]$_DFF_NN0_/D
edge fall rise max 0.763977 code[3]$_DFF_PN0_/D
edge fall rise min 5.537873 code[5]$_DFF_PN0_/D
edge rise rise max 6.969170 code[0]$_DFF_PN0_/RESET_B
edge rise rise max 4.189133 unr
edge rise rise min 0.846333 code[1]$_DFF_PN0_/RESET_B
edge rise rise min 0.703681 code[2]
"""

WORST = """worst slack max 0.7640
worst slack min 0.7037
"""

# Power report in the layout of benches/encoder_power.tcl, from a run
POWER = """Annotated 1041 pin activities.
activity begin
vcd          1041
unannotated     0
Unannotated pins:
activity end
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential           1.6191e-04 1.1047e-06 1.4557e-08 1.6303e-04  68.1%
Combinational        7.6268e-06 9.3123e-06 3.3176e-08 1.6972e-05   7.1%
Clock                2.6913e-05 3.2448e-05 3.1675e-09 5.9364e-05  24.8%
Macro                0.0000e+00 0.0000e+00 0.0000e+00 0.0000e+00   0.0%
Pad                  0.0000e+00 0.0000e+00 0.0000e+00 0.0000e+00   0.0%
----------------------------------------------------------------
Total                1.9645e-04 4.2865e-05 5.0900e-08 2.3937e-04 100.0%
                          82.1%      17.9%       0.0%
"""

DRC_ITEM = """  <item>
   <category>'M1.b'</category>
   <cell>encoder</cell>
   <visited>false</visited>
   <multiplicity>1</multiplicity>
   <values>
    <value>edge-pair: (1,2;3,4)/(5,6;7,8)</value>
   </values>
  </item>
"""


def drc_report(items):
    return ("<?xml version=\"1.0\" encoding=\"utf-8\"?>\n<report-database>\n"
            " <description>design rules: sg13g2_minimal</description>\n"
            f" <items>\n{items} </items>\n</report-database>\n")


def test_worst_slack_is_the_least_of_every_pair_and_check():
    print("checking the worst slack of a slow-corner report")
    worst, pairs = encoder_flow.worst_slack(ANNOTATION + EDGES + WORST)
    assert worst == pytest.approx(0.703681)
    assert pairs[("rise", "fall", "max")] == pytest.approx(0.935539)
    assert pairs[("rise", "rise", "max")] == pytest.approx(4.189133)
    assert len(pairs) == 6


def test_worst_slack_does_not_depend_on_line_order():
    print("checking both orders of unequal slacks")
    lines = EDGES.splitlines()
    worst, pairs = encoder_flow.worst_slack(ANNOTATION + "\n".join(reversed(lines)) + "\n" + WORST)
    assert worst == pytest.approx(0.703681)
    assert pairs[("rise", "fall", "max")] == pytest.approx(0.935539)

    # Swap the setup and hold values so the worst moves to setup
    swapped = EDGES.replace("fall rise max 0.763977", "fall rise max 0.500000")
    worst, _ = encoder_flow.worst_slack(ANNOTATION + swapped + WORST.replace("0.7640", "0.5000"))
    assert worst == pytest.approx(0.5)


def test_negative_slack_keeps_its_sign():
    print("checking a negative hold slack")
    text = EDGES.replace("rise rise min 0.703681", "rise rise min -0.250000")
    worst, _ = encoder_flow.worst_slack(ANNOTATION + text + WORST.replace("0.7037", "-0.2500"))
    assert worst == pytest.approx(-0.25)


def test_sign_swap_against_the_worst_line_fails():
    print("checking that a slack whose sign differs from OpenSTA's worst fails")
    text = EDGES.replace("rise rise min 0.703681", "rise rise min -0.703681")
    with pytest.raises(measure.MeasurementError, match="not that of the edge pairs"):
        encoder_flow.worst_slack(ANNOTATION + text + WORST)


def test_worse_path_outside_the_pairs_fails():
    print("checking that a worst slack below every pair fails")
    with pytest.raises(measure.MeasurementError, match="not that of the edge pairs"):
        encoder_flow.worst_slack(ANNOTATION + EDGES + WORST.replace("0.7640", "0.1000"))


@pytest.mark.parametrize("broken", [
    EDGES.replace("edge fall rise min 5.537873 code[5]$_DFF_PN0_/D\n", ""),
    EDGES.replace("0.935539", "0.93x539"),
    EDGES.replace("0.935539", "nan"),
    EDGES.replace("edge fall rise max", "edge fall fall max"),
    EDGES.replace("code[3]$_DFF_PN0_/D", ""),
])
def test_garbled_or_missing_edge_line_fails(broken):
    print("checking a garbled or missing edge line")
    with pytest.raises(measure.MeasurementError):
        encoder_flow.worst_slack(ANNOTATION + broken + WORST)


@pytest.mark.parametrize("worst", [
    "worst slack max 0.7640\n",
    "worst slack max 0.7640\nworst slack min INF\n",
    "worst slack max 0.7640\nworst slack min 0.7037\nworst slack min 0.7037\n",
])
def test_missing_or_garbled_worst_line_fails(worst):
    print("checking a missing or garbled worst line")
    with pytest.raises(measure.MeasurementError):
        encoder_flow.worst_slack(ANNOTATION + EDGES + worst)


def test_unannotated_driver_and_setup_problem_fail():
    print("checking parasitics and check_setup")
    unannotated = ANNOTATION.replace("Found 3 unannotated drivers.\n",
                                     "Found 4 unannotated drivers.\n _123_/Y\n")
    with pytest.raises(measure.MeasurementError, match="_123_/Y"):
        encoder_flow.worst_slack(unannotated + EDGES + WORST)
    problem = ANNOTATION.replace("check begin\n", "check begin\nWarning: There are 2 unconstrained endpoints.\n")
    with pytest.raises(measure.MeasurementError, match="unconstrained"):
        encoder_flow.worst_slack(problem + EDGES + WORST)
    with pytest.raises(measure.MeasurementError, match="annotation section"):
        encoder_flow.worst_slack(ANNOTATION.replace("annotation end\n", "") + EDGES + WORST)
    with pytest.raises(measure.MeasurementError, match="annotation section"):
        encoder_flow.worst_slack("")


def test_power_is_read_in_milliwatts():
    print("checking the total power of a typical-corner report")
    assert encoder_flow.power_mw(POWER) == pytest.approx(0.23937, rel=1e-4)


@pytest.mark.parametrize("broken, message", [
    (POWER.replace("unannotated     0", "unannotated     8"), "without VCD activity"),
    (POWER.replace("vcd          1041", "vcd          0"), "no pin has VCD"),
    (POWER.replace("activity end\n", ""), "activity section"),
    (POWER.replace("Total                1.9645e-04", "Total                3.9645e-04"), "do not add up"),
    (POWER.replace("2.3937e-04 100.0%", "2.3937e-04"), "cannot read"),
    (POWER.replace("Total   ", "Totals  "), "0 Total lines"),
    (POWER.replace("4.2865e-05", "4.28x5e-05"), "cannot read a number"),
])
def test_garbled_power_report_fails(broken, message):
    print("checking a garbled power report")
    with pytest.raises(measure.MeasurementError, match=message):
        encoder_flow.power_mw(broken)


def test_route_violations_add_drc_and_antennas():
    print("checking the route metrics")
    text = ('{"detailedroute__route__drc_errors__iter:0": 91, "detailedroute__route__drc_errors": 3, '
            '"detailedroute__antenna__violating__nets": 2}')
    assert encoder_flow.route_violations(text) == 5


@pytest.mark.parametrize("text", [
    '{"detailedroute__route__drc_errors": 0}',
    '{"detailedroute__route__drc_errors": "0", "detailedroute__antenna__violating__nets": 0}',
    '{"detailedroute__route__drc_errors": -1, "detailedroute__antenna__violating__nets": 0}',
    '{"detailedroute__route__drc_errors": 0, "detailedroute__antenna__violating__nets": 0',
    '[0, 0]',
    '',
])
def test_missing_or_garbled_route_metrics_fail(text):
    print("checking garbled route metrics")
    with pytest.raises(measure.MeasurementError):
        encoder_flow.route_violations(text)


def test_drc_items_are_counted():
    print("checking the DRC report's items")
    assert encoder_flow.drc_violations(drc_report("")) == 0
    assert encoder_flow.drc_violations(drc_report(DRC_ITEM * 3)) == 3


@pytest.mark.parametrize("text", [
    drc_report(DRC_ITEM)[:-30],
    drc_report("").replace(" <items>\n </items>\n", ""),
    drc_report("").replace("report-database", "database"),
    "",
])
def test_missing_or_garbled_drc_report_fails(text):
    print("checking a garbled DRC report")
    with pytest.raises(measure.MeasurementError):
        encoder_flow.drc_violations(text)


def test_drc_log_count_is_read_once():
    print("checking the DRC deck's own count")
    log = "M1.b: 2\nforbidden.Flash: 0\nNumber of DRC errors: 2\nRuntime in seconds: 5.9\n"
    assert encoder_flow.drc_logged(log) == 2
    for broken in ("M1.b: 2\n", log + "Number of DRC errors: 0\n", log.replace(": 2\nRun", ": two\nRun")):
        with pytest.raises(measure.MeasurementError):
            encoder_flow.drc_logged(broken)


def test_ramp_words_follow_the_conversion_ramp():
    print("checking the ramp's comparator words")
    words = encoder_flow.ramp_words()
    assert len(words) == encoder_flow.EDGES
    assert all(len(word) == 19 for word in words)

    # Edges at 5 and 15 ns see VREFN; edge 2 at 25 ns sees 0.25 LSB, where only S_0 is positive
    assert words[0] == words[1] == "0" * 19
    assert words[2] == "0" * 18 + "1"

    # Sample k = edge - 2 lies at 0.25 + 0.5 k LSB and is ideally code k // 2
    for edge in range(2, encoder_flow.EDGES - 1):
        bits = [int(bit) for bit in reversed(words[edge])]
        code, _, _ = encoder.encode(bits[:16], bits[16:])
        assert code == (edge - 2) // 2


def code_lines(words, edges):
    """Return the testbench's code lines that a correct netlist gives"""
    lines = []
    for edge in range(edges):
        if edge < encoder_flow.LATENCY_EDGES:
            code, ovr, unr = 0, 0, 0
        else:
            bits = [int(bit) for bit in reversed(words[edge - encoder_flow.LATENCY_EDGES])]
            code, ovr, unr = encoder.encode(bits[:16], bits[16:])
        lines.append(f"{edge} {ovr} {unr} {code:06b}")
    return lines


def test_codes_of_a_correct_netlist_pass():
    print("checking the netlist's codes against the model")
    words = encoder_flow.ramp_words()
    lines = code_lines(words, 130)
    assert encoder_flow.check_codes("\n".join(lines) + "\n", words) == 130 - encoder_flow.FIRST_CHECKED_EDGE


def test_wrong_or_garbled_code_fails():
    print("checking a wrong and a garbled code line")
    words = encoder_flow.ramp_words()
    lines = code_lines(words, 130)
    wrong = list(lines)
    wrong[70] = "70 0 0 " + format(int(lines[70].split()[3], 2) ^ 1, "06b")
    with pytest.raises(measure.MeasurementError, match="edge 70"):
        encoder_flow.check_codes("\n".join(wrong), words)
    garbled = list(lines)
    garbled[40] = "40 0 0 01x011"
    with pytest.raises(measure.MeasurementError, match="cannot read"):
        encoder_flow.check_codes("\n".join(garbled), words)


def test_script_without_the_flow_fails_with_no_figures(tmp_path):
    print("checking that a missing flow fails the bench")
    environment = dict(os.environ, FLOW_HOME=str(tmp_path / "no_flow"), SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True, env=environment)
    assert result.returncode != 0
    assert " = " not in result.stdout + result.stderr
    assert "error" in result.stderr

"""Encoder bench: log parsing, vectors and a missing simulator"""

import os
import pathlib
import subprocess
import sys

import pytest

import encoder_bench
import encoder_vectors
from encoder_bench import BenchError
from model import encoder

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
KNOWN_COUNTS = {"boundary": 4, "bubble": 3, "latency": 5}


def known(name):
    return (CASES / name).read_text()


def with_line(text, index, line):
    """Return text with one line replaced, or removed where line is None."""
    lines = text.splitlines()
    if line is None:
        del lines[index]
    else:
        lines[index] = line
    return "\n".join(lines) + "\n"


# Bench log

def test_known_bench_log():
    print("parsing the known bench log")
    failures, lines = encoder_bench.parse_bench_log(known("encoder_bench_known.log"), KNOWN_COUNTS)
    assert failures == 3
    assert [line.split()[1:3] for line in lines] == [["boundary", "1"], ["boundary", "3"],
                                                      ["latency", "2"]]


def test_clean_bench_log():
    text = "".join(f"group {group} checked {count} failed 0\n" for group, count in KNOWN_COUNTS.items())
    text += "end checked 12 failed 0\n"
    assert encoder_bench.parse_bench_log(text, KNOWN_COUNTS) == (0, [])


@pytest.mark.parametrize("index, line", [
    (0, "fail boundary 1 rtl n 1 vin = 0.98"),                  # a figure-like line
    (0, "fail boundary one rtl n 1"),                           # index not a number
    (0, "fail boundary 1 guess n 1"),                           # unknown reason
    (0, "fail coarse 1 rtl n 1"),                               # group not in the bench
    (1, None),                                                  # a listed failure lost
    (2, "fail latency 7 latency word 1"),                       # index beyond the group's checks
    (3, "group boundary checked 2 failed 4"),                   # checked and failed swapped
    (4, "group bubble checked 4 failed 0"),                     # one case too many
    (5, None),                                                  # a group missing
    (6, "end checked 12 failed 2"),                             # end differs from the groups
    (6, None),                                                  # no end line
    (6, "end checked 12 failed 3 extra"),                       # garbled end line
])
def test_garbled_bench_log_fails(index, line):
    text = with_line(known("encoder_bench_known.log"), index, line)
    with pytest.raises(BenchError):
        encoder_bench.parse_bench_log(text, KNOWN_COUNTS)


def test_bench_log_after_end_fails():
    text = known("encoder_bench_known.log") + "group boundary checked 4 failed 2\n"
    with pytest.raises(BenchError):
        encoder_bench.parse_bench_log(text, KNOWN_COUNTS)


def test_empty_bench_log_fails():
    with pytest.raises(BenchError):
        encoder_bench.parse_bench_log("", KNOWN_COUNTS)


def test_missing_log_fails(tmp_path):
    with pytest.raises(BenchError):
        encoder_bench.read(tmp_path / "encoder_bench.log", "cocotb bench")


# Reset log

def test_known_reset_log():
    # Six code bits at the first read, ovr at the second, one code bit again at the third:
    # seven bits, where the worst read alone has six and the sum of reads eight
    print("parsing the known reset log")
    assert encoder_bench.parse_reset_log(known("encoder_reset_known.log")) == 7


def test_reset_log_in_the_other_order():
    text = known("encoder_reset_known.log")
    lines = text.splitlines()
    bits = [line.split(": ")[1] for line in lines[:4]][::-1]
    lines[:4] = [f"{line.split(': ')[0]}: {part}" for line, part in zip(lines[:4], bits)]
    assert encoder_bench.parse_reset_log("\n".join(lines) + "\n") == 7


def test_clean_reset_log():
    text = "".join(f"reset check {label}: code 000000 ovr 0 unr 0\n" for label in encoder_bench.RESET_LABELS)
    assert encoder_bench.parse_reset_log(text + "reset unknown bits 0 of 8\n") == 0


@pytest.mark.parametrize("index, line", [
    (4, "reset unknown bits 6 of 8"),                           # summary disagrees with the reads
    (4, "reset unknown bits 7 of 9"),                           # wrong number of outputs
    (4, None),                                                  # no summary
    (2, None),                                                  # a read missing
    (1, "reset check cycle 1: code 00000 ovr z unr 0"),         # code one bit short
    (1, "reset check cycle 1: ovr z unr 0 code 000000"),        # fields swapped
    (0, "reset check cycle 0: code xxxxxx ovr 0 unr 0"),        # a read the test does not make
    (3, "encoder_reset.sv:61: $finish called at 35000 (1ps)"),  # a stray line
])
def test_garbled_reset_log_fails(index, line):
    text = with_line(known("encoder_reset_known.log"), index, line)
    with pytest.raises(BenchError):
        encoder_bench.parse_reset_log(text)


# cocotb results

def test_results_of_a_finished_run():
    encoder_bench.parse_results(known("encoder_results_known.xml"))


@pytest.mark.parametrize("text", [
    known("encoder_results_broken.xml"),
    known("encoder_results_known.xml").replace('name="encoder_bench"', 'name="other"'),
    known("encoder_results_known.xml")[:200],
    "",
])
def test_broken_results_fail(text):
    with pytest.raises(BenchError):
        encoder_bench.parse_results(text)


# Vectors

def test_folded_bits_match_the_model_inside_the_range():
    for vin in [0.01 + 0.1 * step for step in range(640)]:
        assert encoder_vectors.folded_bits(vin) == encoder.comparator_bits(vin)


def test_folded_bits_beyond_the_range():
    # Half a segment out: UNR and OVR; further out the codes wrap (0.575 V reads 20)
    assert encoder.encode(*encoder_vectors.folded_bits(-7.75)) == (0, 0, 1)
    assert encoder.encode(*encoder_vectors.folded_bits(-8.25)) == (23, 0, 0)
    assert encoder.encode(*encoder_vectors.folded_bits(-11.75)) == (20, 0, 0)
    assert encoder.encode(*encoder_vectors.folded_bits(71.75)) == (63, 1, 0)
    assert encoder.encode(*encoder_vectors.folded_bits(72.25)) == (40, 0, 0)
    assert encoder.encode(*encoder_vectors.folded_bits(76.25)) == (44, 0, 0)


def test_vectors_are_fixed():
    cases = encoder_vectors.all_cases()
    again = encoder_vectors.all_cases()
    assert [(case.fine, case.coarse) for case in cases] == [(case.fine, case.coarse) for case in again]
    assert encoder_vectors.group_counts(cases) == {"boundary": 252, "bubble": 384, "range": 34,
                                                   "coarse": 252, "random": 4000}
    assert encoder_vectors.latency_checks() == 35


def test_directed_cases_hold_on_the_model():
    cases = [case for case in encoder_vectors.all_cases() if case.intended is not None]
    wrong = [case.label for case in cases
             if encoder_vectors.model_disagrees(case, encoder.encode(case.fine, case.coarse))]
    assert wrong == []


def test_intended_check_catches_a_one_lsb_error():
    case = encoder_vectors.Case("boundary", "n 5", [0] * 16, [0] * 3, (5, 0, 0))
    assert encoder_vectors.model_disagrees(case, (4, 0, 0))
    assert encoder_vectors.model_disagrees(case, (5, 1, 0))
    bubble = encoder_vectors.Case("bubble", "n 0", [0] * 16, [0] * 3, (0, 0, 0), tolerance=1)
    assert not encoder_vectors.model_disagrees(bubble, (0, 0, 1))
    assert encoder_vectors.model_disagrees(bubble, (2, 0, 0))


# The whole script without a simulator

def test_bench_fails_without_icarus(tmp_path):
    environment = dict(os.environ, PATH=str(tmp_path), SIGNOFF_DIR=str(tmp_path / "run"))
    print("running the bench with an empty PATH")
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "encoder_bench.py")],
                            cwd=ROOT, env=environment, capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert " = " not in result.stdout + result.stderr
    assert "iverilog" in result.stderr

#!/usr/bin/env python3
"""Encoder bench and reset test

Runs the cocotb bench benches/encoder_cocotb.py on rtl/encoder.sv in Icarus 13
against model/encoder.py, then the reset test benches/encoder_reset.sv, and
prints two figures:

| Figure | Definition |
|---|---|
| failures | failed checks of the cocotb bench: directed cases, random cases and latency |
| reset_unknown_bits | output bits (code, ovr, unr) that read x or z with reset low and every other input x |

Each failure is printed on a line of its own before the figures. The bench
prints no figure and exits non-zero when a tool is missing, a build or a
simulation fails, or a line of a log cannot be parsed. It works in $SIGNOFF_DIR,
or in build/encoder_bench when run by hand.
"""

import os
import pathlib
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
sys.path.insert(0, str(ROOT))
sys.path.insert(1, str(BENCHES))

import encoder_vectors  # noqa: E402

ICARUS_VERSION = "13."
SIMULATION_SECONDS = 600    # a guard against a hung simulator; the bench takes seconds
TEST_NAME = "encoder_bench"
WHY = ("rtl", "model", "unknown", "latency")
RESET_LABELS = ("clock unknown", "cycle 1", "cycle 2", "cycle 3")
OUTPUT_BITS = 8


class BenchError(Exception):
    """A tool, a build, a simulation or a log that the bench cannot trust."""


def progress(text):
    """Print a progress line; it never holds ' = ', which signoff reads as a figure."""
    print(f"encoder bench: {text}".replace(" = ", " is "), file=sys.stderr, flush=True)


# Log parsing

FAIL_LINE = re.compile(r"fail (\w+) (\d+) (\w+) ([^=]*)")
GROUP_LINE = re.compile(r"group (\w+) checked (\d+) failed (\d+)")
END_LINE = re.compile(r"end checked (\d+) failed (\d+)")


def parse_bench_log(text, expected):
    """Return (failures, fail lines) from the cocotb bench log.

    expected maps each group to its number of checks. Every line must be a
    fail, group or end record; each group must appear once with its expected
    count and as many fail lines as it reports; the end line must hold the sums.
    """
    fails, groups, end = [], {}, None
    for number, line in enumerate(text.splitlines(), start=1):
        if end is not None:
            raise BenchError(f"bench log line {number} follows the end line")
        if match := FAIL_LINE.fullmatch(line):
            group, index, why = match.group(1), int(match.group(2)), match.group(3)
            if group not in expected or why not in WHY or group in groups:
                raise BenchError(f"bench log line {number} is not a known failure: {line!r}")
            fails.append((group, index, line))
        elif match := GROUP_LINE.fullmatch(line):
            group = match.group(1)
            if group not in expected or group in groups:
                raise BenchError(f"bench log line {number} repeats or names an unknown group")
            groups[group] = (int(match.group(2)), int(match.group(3)))
        elif match := END_LINE.fullmatch(line):
            end = (int(match.group(1)), int(match.group(2)))
        else:
            raise BenchError(f"bench log line {number} cannot be parsed: {line!r}")
    if end is None:
        raise BenchError("bench log has no end line")

    # Hold every group to its count and its failure lines
    for group, count in expected.items():
        if group not in groups:
            raise BenchError(f"bench log has no totals for group {group}")
        checked, failed = groups[group]
        if checked != count:
            raise BenchError(f"group {group} checked {checked} cases, the bench has {count}")
        indices = [index for name, index, _ in fails if name == group]
        if len(indices) != failed or len(set(indices)) != failed:
            raise BenchError(f"group {group} reports {failed} failures and lists {len(indices)}")
        if any(index >= checked for index in indices):
            raise BenchError(f"group {group} lists a failure beyond its {checked} checks")
    if end != (sum(value[0] for value in groups.values()), sum(value[1] for value in groups.values())):
        raise BenchError("bench log's end line differs from the sum of its groups")
    return end[1], [line for _, _, line in fails]


def parse_results(text):
    """Check cocotb's results file: the one test ran and ended without an error of its own."""
    try:
        tree = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise BenchError(f"cocotb results cannot be parsed: {error}") from error
    cases = [case for case in tree.iter("testcase") if case.get("name") == TEST_NAME]
    if len(cases) != 1:
        raise BenchError(f"cocotb results hold {len(cases)} runs of {TEST_NAME}")
    if any(child.tag in ("failure", "error", "skipped") for child in cases[0]):
        raise BenchError(f"cocotb test {TEST_NAME} broke; see cocotb.log")


RESET_CHECK = re.compile(r"reset check ([\w ]+): code ([01xz]{6}) ovr ([01xz]) unr ([01xz])")
RESET_END = re.compile(r"reset unknown bits (\d+) of (\d+)")


def parse_reset_log(text):
    """Return the output bits unknown at any read of the reset test.

    The reads must be the test's own, in order; the count is taken from the
    reads, once a bit however often it is unknown, and must equal the test's
    summary line.
    """
    reads, summary = [], None
    for number, line in enumerate(text.splitlines(), start=1):
        if summary is not None:
            raise BenchError(f"reset log line {number} follows the summary")
        if match := RESET_CHECK.fullmatch(line):
            reads.append((match.group(1), match.group(2) + match.group(3) + match.group(4)))
        elif match := RESET_END.fullmatch(line):
            summary = (int(match.group(1)), int(match.group(2)))
        else:
            raise BenchError(f"reset log line {number} cannot be parsed: {line!r}")
    if summary is None:
        raise BenchError("reset log has no summary")
    if tuple(label for label, _ in reads) != RESET_LABELS:
        raise BenchError(f"reset log reads {[label for label, _ in reads]}, expected {list(RESET_LABELS)}")
    unknown = sum(1 for bit in range(OUTPUT_BITS) if any(bits[bit] in "xz" for _, bits in reads))
    if summary != (unknown, OUTPUT_BITS):
        raise BenchError(f"reset summary says {summary[0]} of {summary[1]}, the reads show "
                         f"{unknown} of {OUTPUT_BITS}")
    return unknown


# Tools and runs

def find_icarus():
    """Return (iverilog, vvp) of Icarus 13 from PATH, both from one folder."""
    iverilog = shutil.which("iverilog")
    if iverilog is None:
        raise BenchError("iverilog is not on PATH")
    vvp = pathlib.Path(iverilog).parent / "vvp"
    if not vvp.exists():
        raise BenchError(f"no vvp beside {iverilog}")
    for tool in (iverilog, vvp):
        # vvp writes its version to stderr, iverilog to stdout
        result = subprocess.run([str(tool), "-V"], capture_output=True, text=True)
        first = ((result.stdout + result.stderr).splitlines() or [""])[0]
        if f"version {ICARUS_VERSION}" not in first:
            raise BenchError(f"{tool} is not Icarus {ICARUS_VERSION}x: {first!r}")
    return iverilog, str(vvp)


def find_cocotb():
    """Return cocotb's VPI library for Icarus and its GPI users, from cocotb 2.x.

    The GPI users are libpython and cocotb's entry point, as cocotb's own
    runner sets them; without them the simulation ends at once with no test.
    """
    try:
        import cocotb
        import cocotb_tools.config
        import find_libpython
    except ImportError as error:
        raise BenchError("cocotb is not installed (make deps)") from error
    if not cocotb.__version__.startswith("2."):
        raise BenchError(f"cocotb {cocotb.__version__} is not 2.x")
    library = pathlib.Path(cocotb_tools.config.lib_entry("vpi", "icarus"))
    if not library.exists():
        raise BenchError(f"cocotb's Icarus library {library} is missing")
    libpython = find_libpython.find_libpython()
    if libpython is None:
        raise BenchError("libpython cannot be found for cocotb")
    return library, ";".join([libpython, cocotb_tools.config.pygpi_entry_point()])


def run(command, log, cwd, environment=None):
    """Run a tool, its output into log; fail on a non-zero exit or a hang."""
    try:
        with open(log, "w") as handle:
            result = subprocess.run(command, cwd=cwd, env=environment, stdout=handle,
                                    stderr=subprocess.STDOUT, timeout=SIMULATION_SECONDS)
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{pathlib.Path(command[0]).name} ran past {SIMULATION_SECONDS} s") from error
    if result.returncode != 0:
        tail = pathlib.Path(log).read_text().splitlines()[-10:]
        for line in tail:
            progress(f"  {line}")
        raise BenchError(f"{pathlib.Path(command[0]).name} exited with {result.returncode}; see {log}")


def read(path, what):
    """Return a log's text; fail when the run wrote none."""
    if not path.exists():
        raise BenchError(f"the {what} wrote no {path.name}")
    return path.read_text()


def cocotb_bench(folder, iverilog, vvp, library, users):
    """Build and run the cocotb bench; return (failures, fail lines)."""
    progress("building the cocotb bench")
    run([iverilog, "-g2012", "-s", "encoder", "-o", "encoder.vvp", str(ROOT / "rtl/encoder.sv")],
        folder / "build_bench.log", folder)

    # Start from no log, so an old one is never read
    for name in ("encoder_bench.log", "results.xml"):
        (folder / name).unlink(missing_ok=True)

    environment = dict(os.environ)
    environment.update({
        "GPI_USERS": users,
        "COCOTB_TOPLEVEL": "encoder",
        "COCOTB_TEST_MODULES": "encoder_cocotb",
        "TOPLEVEL_LANG": "verilog",
        "COCOTB_RESULTS_FILE": str(folder / "results.xml"),
        "COCOTB_RANDOM_SEED": "1",
        "COCOTB_ANSI_OUTPUT": "0",
        "PYGPI_PYTHON_BIN": sys.executable,
        "PYTHONPATH": os.pathsep.join([str(ROOT), str(BENCHES)] +
                                      [p for p in os.environ.get("PYTHONPATH", "").split(os.pathsep) if p]),
        "ENCODER_BENCH_LOG": str(folder / "encoder_bench.log"),
    })
    progress("running the cocotb bench")
    run([vvp, "-m", str(library), "encoder.vvp", "-none"],
        folder / "cocotb.log", folder, environment)
    parse_results(read(folder / "results.xml", "cocotb bench"))
    return parse_bench_log(read(folder / "encoder_bench.log", "cocotb bench"),
                           encoder_vectors.expected_counts())


def reset_test(folder, iverilog, vvp):
    """Build and run the reset test; return the unknown output bits."""
    progress("building the reset test")
    run([iverilog, "-g2012", "-s", "encoder_reset", "-o", "encoder_reset.vvp",
         str(BENCHES / "encoder_reset.sv"), str(ROOT / "rtl/encoder.sv")],
        folder / "build_reset.log", folder)
    progress("running the reset test")
    run([vvp, "-n", "encoder_reset.vvp"], folder / "reset.log", folder)
    return parse_reset_log(read(folder / "reset.log", "reset test"))


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "encoder_bench")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        iverilog, vvp = find_icarus()
        library, users = find_cocotb()
        progress(f"Icarus from {pathlib.Path(iverilog).parent}, results in {folder}")
        failures, lines = cocotb_bench(folder, iverilog, vvp, library, users)
        progress(f"cocotb bench done, {failures} failed checks")
        unknown = reset_test(folder, iverilog, vvp)
        progress(f"reset test done, {unknown} unknown output bits")
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # Print each failure, then the figures
    for line in lines:
        print(f"failure: {line}".replace(" = ", " is "))
    print(f"failures = {failures}")
    print(f"reset_unknown_bits = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

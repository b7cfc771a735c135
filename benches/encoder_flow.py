#!/usr/bin/env python3
"""Encoder flow, timing and power

Runs the stock OpenROAD flow on rtl/encoder.sv (flow/encoder/config.mk) in a folder
of the build tree, then judges its result:

- violations: detailed-routing DRC errors and antenna violations of the flow's
  route metrics, plus the errors of the kit's DRC deck on the final GDS
- slack_slow_ns, slack_fast_ns: worst setup or hold slack, one Liberty corner
  loaded at a time, final odb and its SPEF, 5% derate (benches/encoder_timing.tcl)
- power_mw: typical Liberty at the activity of the conversion ramp: the flow's
  netlist runs in Icarus on the ramp's ideal comparator bits and its VCD annotates
  every pin (read_vcd, benches/encoder_power.tcl)

It runs in $SIGNOFF_DIR under signoff, or in build/encoder_flow by hand.
"""

import json
import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import command_deck  # noqa: E402
import measure  # noqa: E402
from model import encoder  # noqa: E402

CONFIG = ROOT / "flow" / "encoder" / "config.mk"
SDC = ROOT / "flow" / "encoder" / "constraint.sdc"
TIMING_SCRIPT = ROOT / "benches" / "encoder_timing.tcl"
POWER_SCRIPT = ROOT / "benches" / "encoder_power.tcl"
TESTBENCH = ROOT / "benches" / "encoder_ramp_tb.v"

PLATFORM = "ihp-sg13g2"
DESIGN = "encoder"
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
    "typ": "sg13g2_stdcell_typ_1p20V_25C.lib",
}
FLOW_FOLDERS = ("logs", "objects", "reports", "results")

# Ramp of benches/conversion.sp: VREFN at 20 ns to VREFP at 1300 ns, rising edges at 5 + 10 k ns
RAMP_START_NS = 20.0
RAMP_END_NS = 1300.0
FIRST_RISE_NS = 5.0
PERIOD_NS = 10.0
EDGES = 131
FULL_SCALE_LSB = 64

# The code before edge j encodes the word applied after edge j - 2; edges before 3 hold reset
LATENCY_EDGES = 2
FIRST_CHECKED_EDGE = 3
TESTBENCH_SCOPE = "encoder_ramp_tb/dut"
ICARUS_VERSION = 13

# Clock-edge pairs of the encoder (launch, capture) and the checks of each
EDGE_PAIRS = (("rise", "fall"), ("fall", "rise"), ("rise", "rise"))
CHECKS = ("max", "min")

# OpenSTA prints the worst slacks to 4 digits; the edge lines carry 6
WORST_AGREEMENT_NS = 1e-3

# CTS's dummy loads drive no net, so they have no parasitics
DUMMY_LOAD = re.compile(r"^clkload\d+/\S+$")

# The power report rounds each column to 4 significant digits
POWER_SUM_TOLERANCE = 1e-3


def progress(text):
    command_deck.progress("encoder_flow", text)


# Read the reports

def route_violations(text):
    """Return the detailed router's DRC errors plus its antenna violations from a metrics JSON."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise measure.MeasurementError(f"route metrics are not JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise measure.MeasurementError("route metrics hold no table")
    total = 0
    for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        value = metrics.get(key)
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise measure.MeasurementError(f"route metrics lack a count for {key}")
        total += value
    return total


def drc_violations(text):
    """Return the number of items in a KLayout report database."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise measure.MeasurementError(f"DRC report is not XML: {error}") from None
    if root.tag != "report-database":
        raise measure.MeasurementError(f"DRC report starts with <{root.tag}>, not <report-database>")
    items = root.find("items")
    if items is None:
        raise measure.MeasurementError("DRC report has no <items> section")
    return len(items.findall("item"))


def drc_logged(text):
    """Return the error count that the kit's DRC deck prints at its end."""
    counts = re.findall(r"^Number of DRC errors: (\d+)$", text, re.MULTILINE)
    if len(counts) != 1:
        raise measure.MeasurementError(f"DRC log has {len(counts)} error counts, not one")
    return int(counts[0])


def section(lines, name):
    """Return the lines between 'NAME begin' and 'NAME end'."""
    try:
        start = lines.index(f"{name} begin")
        end = lines.index(f"{name} end", start)
    except ValueError:
        raise measure.MeasurementError(f"report has no {name} section") from None
    return lines[start + 1:end]


def check_annotation(lines):
    """Fail unless every driver but CTS's dummy loads has parasitics."""
    body = section(lines, "annotation")
    counts = {}
    names = []
    for line in body:
        found = re.fullmatch(r"Found (\d+) (unannotated|partially unannotated) drivers\.", line)
        if found:
            counts[found.group(2)] = int(found.group(1))
        elif re.fullmatch(r"\S+/\S+", line):
            names.append(line)
        else:
            raise measure.MeasurementError(f"unexpected annotation line '{line}'")
    if set(counts) != {"unannotated", "partially unannotated"}:
        raise measure.MeasurementError("annotation section lacks its two counts")
    if counts["partially unannotated"] or len(names) != counts["unannotated"]:
        raise measure.MeasurementError(f"drivers without full parasitics: {counts}")
    others = [name for name in names if not DUMMY_LOAD.match(name)]
    if others:
        raise measure.MeasurementError(f"drivers without parasitics: {', '.join(others)}")


def worst_slack(text):
    """Return the worst setup and hold slack in ns of one corner's timing report.

    The report holds one 'edge LAUNCH CAPTURE CHECK SLACK ENDPOINT' line for the
    worst path of each clock-edge pair and check, and OpenSTA's 'worst slack max X'
    and 'worst slack min X'. Every pair must have both checks, and the worst of the
    pairs must equal OpenSTA's worst over all paths.
    """
    lines = [line.strip() for line in text.splitlines()]
    check_annotation(lines)
    problems = section(lines, "check")
    if problems:
        raise measure.MeasurementError(f"check_setup reports '{problems[0]}'")

    pairs = {}
    totals = {}
    for line in lines:
        fields = line.split()
        if fields[:1] == ["edge"]:
            if len(fields) != 6 or (fields[1], fields[2]) not in EDGE_PAIRS or fields[3] not in CHECKS:
                raise measure.MeasurementError(f"cannot read '{line}'")
            key = (fields[1], fields[2], fields[3])
            slack = parse_number(fields[4], line)
            pairs[key] = min(slack, pairs.get(key, slack))
        elif fields[:2] == ["worst", "slack"]:
            if len(fields) != 4 or fields[2] not in CHECKS or fields[2] in totals:
                raise measure.MeasurementError(f"cannot read '{line}'")
            totals[fields[2]] = parse_number(fields[3], line)

    for launch, capture in EDGE_PAIRS:
        for check in CHECKS:
            if (launch, capture, check) not in pairs:
                raise measure.MeasurementError(f"no {check} path from the {launch} to the {capture} edge")
    worst = {}
    for check in CHECKS:
        if check not in totals:
            raise measure.MeasurementError(f"no worst {check} slack")
        worst[check] = min(slack for key, slack in pairs.items() if key[2] == check)
        if abs(worst[check] - totals[check]) > WORST_AGREEMENT_NS:
            raise measure.MeasurementError(
                f"worst {check} slack {totals[check]} ns is not that of the edge pairs, {worst[check]} ns")
    return min(worst.values()), pairs


def parse_number(token, line):
    try:
        value = float(token)
    except ValueError:
        raise measure.MeasurementError(f"cannot read a number in '{line}'") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise measure.MeasurementError(f"no finite number in '{line}'")
    return value


def power_mw(text):
    """Return the total power in mW of an OpenSTA power report whose every pin has VCD activity."""
    lines = [line.strip() for line in text.splitlines()]
    activity = section(lines, "activity")
    origins = {}
    for line in activity:
        found = re.fullmatch(r"(\w+)\s+(\d+)", line)
        if found:
            origins[found.group(1)] = int(found.group(2))
    if not origins.get("vcd"):
        raise measure.MeasurementError("no pin has VCD activity")
    others = {origin: count for origin, count in origins.items() if origin != "vcd" and count}
    if others:
        raise measure.MeasurementError(f"pins without VCD activity: {others}")

    totals = [line for line in lines if line.split()[:1] == ["Total"]]
    if len(totals) != 1:
        raise measure.MeasurementError(f"power report has {len(totals)} Total lines")
    fields = totals[0].split()
    if len(fields) != 6 or not fields[5].endswith("%"):
        raise measure.MeasurementError(f"cannot read '{totals[0]}'")
    internal, switching, leakage, total = (parse_number(field, totals[0]) for field in fields[1:5])
    if min(internal, switching, leakage) < 0 or total <= 0:
        raise measure.MeasurementError(f"negative or no power in '{totals[0]}'")
    if abs(internal + switching + leakage - total) > POWER_SUM_TOLERANCE * total:
        raise measure.MeasurementError(f"the columns of '{totals[0]}' do not add up")
    return total * 1e3


# Write the ramp's stimulus

def ramp_words(edges=EDGES):
    """Return the comparator word {coarse[2:0], fine[15:0]} of each rising edge, as bit strings."""
    words = []
    for edge in range(edges):
        time = FIRST_RISE_NS + PERIOD_NS * edge
        fraction = (time - RAMP_START_NS) / (RAMP_END_NS - RAMP_START_NS)
        vin_lsb = FULL_SCALE_LSB * min(max(fraction, 0.0), 1.0)
        fine, coarse = encoder.comparator_bits(vin_lsb)
        words.append("".join(str(bit) for bit in reversed(fine + coarse)))
    return words


def check_codes(text, words):
    """Fail unless the code before each edge is the model's code of the word two edges back.

    text holds 'EDGE OVR UNR CODE' lines from the testbench, CODE in binary.
    Returns the number of edges checked.
    """
    checked = 0
    for line in text.splitlines():
        fields = line.split()
        if len(fields) != 4 or not re.fullmatch(r"\d+ [01] [01] [01]{6}", " ".join(fields)):
            raise measure.MeasurementError(f"cannot read the code line '{line}'")
        edge = int(fields[0])
        if edge < FIRST_CHECKED_EDGE:
            continue
        if edge - LATENCY_EDGES >= len(words):
            raise measure.MeasurementError(f"code line for edge {edge} beyond the words")
        word = words[edge - LATENCY_EDGES]
        bits = [int(bit) for bit in reversed(word)]
        expected = encoder.encode(bits[:encoder.FINE_COUNT], bits[encoder.FINE_COUNT:])
        found = (int(fields[3], 2), int(fields[1]), int(fields[2]))
        if found != expected:
            raise measure.MeasurementError(f"edge {edge}: netlist gives (code, ovr, unr) {found}, "
                                           f"the model {expected}")
        checked += 1
    return checked


# Run the tools

def run(command, folder, log_name, environment=None):
    """Run a command in folder with its output in log_name; fail on a non-zero exit."""
    log_path = folder / log_name
    try:
        with open(log_path, "w") as log:
            result = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                    env=environment)
    except OSError as error:
        raise measure.MeasurementError(f"{command[0]} did not start: {error}") from None
    if result.returncode != 0:
        raise measure.MeasurementError(f"{command[0]} exited with {result.returncode}, see {log_path}")
    return log_path.read_text()


def read_file(path):
    try:
        return pathlib.Path(path).read_text()
    except OSError as error:
        raise measure.MeasurementError(f"cannot read {path}: {error.strerror}") from None


def openroad(script, folder, log_name, files, values=None):
    """Run an OpenSTA script in openroad on one thread; files it reads and values go in the environment."""
    environment = dict(os.environ)
    for name, path in files.items():
        if not pathlib.Path(path).is_file():
            raise measure.MeasurementError(f"{path} is missing")
        environment[name] = str(path)
    environment.update(values or {})
    return run(["openroad", "-no_init", "-threads", "1", "-exit", str(script)], folder, log_name,
               environment)


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        progress("error: FLOW_HOME is not set")
        return 1
    flow_home = pathlib.Path(flow_home)
    library = flow_home / "platforms" / PLATFORM / "lib"
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "encoder_flow")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    results = folder / "results" / PLATFORM / DESIGN / "base"
    reports = folder / "reports" / PLATFORM / DESIGN / "base"
    logs = folder / "logs" / PLATFORM / DESIGN / "base"

    try:
        # Start from an empty flow tree, so make rebuilds every step
        for name in FLOW_FOLDERS:
            shutil.rmtree(folder / name, ignore_errors=True)

        # Run the flow
        progress(f"running the OpenROAD flow in {folder}")
        run(["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={CONFIG}", "finish"],
            folder, "flow.log")

        # Run the kit's DRC deck on the final GDS
        # The deck's density rules (Activ, GatPoly and metal coverage of the whole chip and
        # of 800 um tiles) are left out: they judge the chip's fill, not a 141 um block.
        # The deck counts hierarchically and the report flat, so take the larger.
        drc_report = reports / "6_drc.lyrdb"
        progress("running the kit's DRC deck without its density rules")
        gds = results / "6_final.gds"
        if not gds.is_file():
            raise measure.MeasurementError(f"{gds} is missing")
        log = run(["klayout", "-b", "-r", str(flow_home / "platforms" / PLATFORM / "drc" / "sg13g2_minimal.lydrc"),
                   "-rd", f"in_gds={gds}", "-rd", f"report_file={drc_report}",
                   "-rd", "densityRules=false"], folder, "drc.log")
        routing = route_violations(read_file(logs / "5_2_route.json"))
        drc = max(drc_violations(read_file(drc_report)), drc_logged(log))
        progress(f"{routing} routing and antenna violations, {drc} DRC errors")

        # Time each corner alone
        slacks = {}
        for corner in ("slow", "fast"):
            text = openroad(TIMING_SCRIPT, folder, f"timing_{corner}.log", {
                "ENCODER_LIBERTY": library / LIBERTY[corner], "ENCODER_ODB": results / "6_final.odb",
                "ENCODER_SDC": SDC, "ENCODER_SPEF": results / "6_final.spef"},
                {"ENCODER_PATHS": str(folder / f"paths_{corner}.txt")})
            slacks[corner], pairs = worst_slack(text)
            for (launch, capture, check), slack in sorted(pairs.items()):
                kind = "setup" if check == "max" else "hold"
                progress(f"{corner}: {kind} slack from the {launch} to the {capture} edge {slack:.3f} ns")

        # Simulate the flow's netlist on the ramp in Icarus 13
        version = run(["iverilog", "-V"], folder, "iverilog_version.log")
        found = re.search(r"Icarus Verilog version (\d+)\.", version)
        if not found or int(found.group(1)) < ICARUS_VERSION:
            raise measure.MeasurementError(f"iverilog on PATH is not Icarus {ICARUS_VERSION}")
        words = ramp_words()
        (folder / "ramp_words.mem").write_text("\n".join(words) + "\n")
        cells = flow_home / "platforms" / PLATFORM / "verilog" / "sg13g2_stdcell.v"
        for path in (results / "6_final.v", cells):
            if not path.is_file():
                raise measure.MeasurementError(f"{path} is missing")
        run(["iverilog", "-g2012", "-o", "ramp.vvp", "-s", "encoder_ramp_tb", str(TESTBENCH),
             str(results / "6_final.v"), str(cells)], folder, "iverilog.log")
        run(["vvp", "-n", "ramp.vvp", "+words=ramp_words.mem", "+codes=ramp_codes.txt",
             "+vcd=ramp.vcd"], folder, "vvp.log")
        checked = check_codes(read_file(folder / "ramp_codes.txt"), words)
        progress(f"netlist gives the model's code at {checked} edges of the ramp")

        # Take the power at the ramp's activity
        text = openroad(POWER_SCRIPT, folder, "power.log", {
            "ENCODER_LIBERTY": library / LIBERTY["typ"], "ENCODER_ODB": results / "6_final.odb",
            "ENCODER_SDC": SDC, "ENCODER_SPEF": results / "6_final.spef",
            "ENCODER_VCD": folder / "ramp.vcd"}, {"ENCODER_SCOPE": TESTBENCH_SCOPE})
        power = power_mw(text)
    except measure.MeasurementError as error:
        progress(f"error: {error}")
        return 1
    except Exception as error:
        # Fail on anything else, a missing module or an unwritable folder included
        progress(f"error: {type(error).__name__}: {error}")
        return 1

    # Report the CPU time of the tools
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    progress(f"tools took {usage.ru_utime + usage.ru_stime:.0f} CPU seconds")

    print(f"violations = {routing + drc}")
    print(f"slack_slow_ns = {slacks['slow']:.4f}")
    print(f"slack_fast_ns = {slacks['fast']:.4f}")
    print(f"power_mw = {power:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Offset split by cell group"""
import math
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OFFSET_DECK = os.path.join(ROOT, "benches", "offset.sp")

# Cell groups, each with the figure it prints
GROUPS = [
    ("vos_folders_mv", ["folders"]),
    ("vos_comparators_mv", ["comparator", "avgring"]),
    ("vos_rest_mv", ["ladder", "compensation", "interp", "bias", "clkbuf"]),
]

# Kit devices that carry a mismatch switch
MISMATCH_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "rppd"}

FIGURE = re.compile(r"^vos_mv = (\S+)\s*$", re.MULTILINE)
FAULT = re.compile(r"\berror\b|aborted|timestep too small", re.IGNORECASE)


class GroupError(Exception):
    """A netlist, a deck or a simulation log cannot be used"""


def logical_lines(text):
    """Return lists of physical line numbers, one list per logical line"""
    lines = text.split("\n")
    groups = []
    for number, line in enumerate(lines):
        if line.startswith("+"):
            if not groups:
                raise GroupError(f"line {number + 1}: continuation with nothing before it")
            groups[-1].append(number)
        else:
            groups.append([number])
    return lines, groups


def instance_model(tokens):
    """Return the model name of an X instance: its last token before the parameters"""
    names = [token for token in tokens[1:] if "=" not in token]
    if len(names) < 2:
        raise GroupError(f"instance '{' '.join(tokens)}' has no nodes or no model")
    return names[-1].lower()


def switch_off_mismatch(text, keep_cells):
    """Return the netlist with mm_ok=0 on every kit device outside keep_cells.

    Devices must sit inside subcircuits, and every cell in keep_cells must be
    defined. Returns the new text and the number of devices switched off in
    each subcircuit.
    """
    keep = {cell.lower() for cell in keep_cells}
    lines, groups = logical_lines(text)
    current = None
    switched = {}
    seen = set()
    for numbers in groups:
        joined = " ".join(lines[n].lstrip("+") for n in numbers)
        tokens = joined.split()
        if not tokens or tokens[0].startswith("*"):
            continue
        keyword = tokens[0].lower()

        # Track the subcircuit that holds each line
        if keyword == ".subckt":
            if current is not None:
                raise GroupError(f"subcircuit {tokens[1] if len(tokens) > 1 else '?'} "
                                 f"opens inside {current}")
            if len(tokens) < 2:
                raise GroupError(".subckt without a name")
            current = tokens[1].lower()
            if current in seen:
                raise GroupError(f"subcircuit {current} defined twice")
            seen.add(current)
            switched[current] = 0
            continue
        if keyword == ".ends":
            if current is None:
                raise GroupError(".ends without .subckt")
            current = None
            continue
        if not keyword.startswith("x"):
            continue

        # Switch off a kit device outside the group
        model = instance_model(tokens)
        if model not in MISMATCH_MODELS:
            continue
        if current is None:
            raise GroupError(f"device {tokens[0]} outside every subcircuit")
        if any(token.lower().startswith("mm_ok=") for token in tokens):
            raise GroupError(f"device {tokens[0]} in {current} already sets mm_ok")
        if current in keep:
            continue
        last = numbers[-1]
        lines[last] = lines[last].rstrip() + " mm_ok=0"
        switched[current] += 1
    if current is not None:
        raise GroupError(f"subcircuit {current} has no .ends")
    if not seen:
        raise GroupError("the netlist holds no subcircuit")
    missing = keep - seen
    if missing:
        raise GroupError(f"cells {sorted(missing)} are not in the netlist")
    return "\n".join(lines), switched


def check_cells(text):
    """Check that every subcircuit of the netlist belongs to exactly one group"""
    listed = [cell for _, cells in GROUPS for cell in cells]
    if len(set(listed)) != len(listed):
        raise GroupError("a cell sits in two groups")
    defined = set(re.findall(r"^\.subckt\s+(\S+)", text, re.MULTILINE | re.IGNORECASE))
    defined = {name.lower() for name in defined}
    unknown = defined - set(listed)
    if unknown:
        raise GroupError(f"cells {sorted(unknown)} belong to no group")
    missing = set(listed) - defined
    if missing:
        raise GroupError(f"cells {sorted(missing)} are not in the netlist")


def offset_deck(header_path, netlist_path, root=ROOT):
    """Return the offset deck on the given header and netlist"""
    with open(OFFSET_DECK) as handle:
        deck = handle.read()
    include = "$ROOT/spice/core.spice"
    if include not in deck:
        raise GroupError(f"{OFFSET_DECK} no longer includes {include}")
    title, body = deck.split("\n", 1)
    body = body.replace("$ROOT", root)
    return (f"{title}\n.include {header_path}\n.include {netlist_path}\n{body}")


def read_figure(log):
    """Return the one vos_mv figure of an offset log"""
    # Void the run on any simulator error, as signoff does for a deck
    for line in log.splitlines():
        if FAULT.search(line):
            raise GroupError(f"ngspice reported '{line.strip()}'")
    found = FIGURE.findall(log)
    if not found:
        if "no figure" in log:
            raise GroupError("the search ended at a bracket end")
        raise GroupError("no vos_mv figure in the log")
    if len(found) > 1:
        raise GroupError(f"{len(found)} vos_mv figures in the log")
    try:
        value = float(found[0])
    except ValueError:
        raise GroupError(f"garbled figure '{found[0]}'") from None
    if not math.isfinite(value):
        raise GroupError(f"figure {found[0]} is not finite")
    return value


def run_group(name, cells, netlist, header_path, folder):
    """Write the group's netlist and deck, run ngspice, return the figure"""
    text, switched = switch_off_mismatch(netlist, cells)
    stem = name.removesuffix("_mv")
    netlist_path = os.path.join(folder, f"{stem}.cells.spice")
    deck_path = os.path.join(folder, f"{stem}.sp")
    log_path = os.path.join(folder, f"{stem}.log")
    with open(netlist_path, "w") as handle:
        handle.write(text)
    with open(deck_path, "w") as handle:
        handle.write(offset_deck(header_path, netlist_path))
    off = ", ".join(f"{cell} {count}" for cell, count in sorted(switched.items()) if count)
    print(f"{stem}: mismatch kept in {', '.join(cells)}; switched off in {off}",
          file=sys.stderr)

    # Run one sample on one thread
    result = subprocess.run(["ngspice", "-b", deck_path], cwd=folder,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(log_path, "w") as handle:
        handle.write(log)
    if result.returncode != 0:
        raise GroupError(f"ngspice exited with {result.returncode}, see {log_path}")
    value = read_figure(log)
    print(f"{stem}: {value:.4f} mV", file=sys.stderr)
    return value


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    header_path = os.environ.get("SIGNOFF_HEADER")
    netlist_path = os.environ.get("SIGNOFF_NETLIST")
    if not (folder and header_path and netlist_path):
        print("error: SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set",
              file=sys.stderr)
        return 2

    # Refuse a run without the kit's mismatch sections
    with open(header_path) as handle:
        header = handle.read()
    if "_mismatch" not in header:
        print("error: the header holds no mismatch section; run with --samples",
              file=sys.stderr)
        return 2
    with open(netlist_path) as handle:
        netlist = handle.read()
    try:
        check_cells(netlist)
    except GroupError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # Run every group, print what was found, fail on any gap
    failed = 0
    for name, cells in GROUPS:
        try:
            value = run_group(name, cells, netlist, header_path, folder)
        except GroupError as error:
            print(f"error: {name}: {error}", file=sys.stderr)
            failed += 1
            continue
        print(f"{name} = {value:.6g}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

"""Command bench decks"""

import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402

CORE_INCLUDE = "$ROOT/spice/core.spice"

# Void a run on any of these in the simulator's log
FAULT = re.compile(r"\berror\b|aborted|timestep too small", re.IGNORECASE)


def write_deck(template, header_path, netlist_path, path, root=ROOT):
    """Write a plain deck of benches/ around the corner's header and netlist.

    The deck keeps its title line; the header and the netlist follow it, and
    $ROOT becomes the project's root.
    """
    text = pathlib.Path(template).read_text()
    if CORE_INCLUDE not in text:
        raise measure.MeasurementError(f"{template} no longer includes {CORE_INCLUDE}")
    title, body = text.split("\n", 1)
    body = body.replace("$ROOT", str(root))
    pathlib.Path(path).write_text(f"{title}\n.include {header_path}\n.include {netlist_path}\n{body}")


def run_deck(deck, folder, log_path):
    """Run ngspice on the deck in folder; raise on a failed run or an error in its log."""
    try:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder,
                                capture_output=True, text=True)
    except OSError as error:
        raise measure.MeasurementError(f"ngspice did not start: {error}") from None
    log = result.stdout + result.stderr
    pathlib.Path(log_path).write_text(log)
    if result.returncode != 0:
        raise measure.MeasurementError(f"ngspice exited with {result.returncode}, see {log_path}")
    for line in log.splitlines():
        if FAULT.search(line):
            raise measure.MeasurementError(f"ngspice reported '{line.strip()}', see {log_path}")


def progress(name, text):
    """Print a progress line on stderr; signoff reads figures there too, so drop any " = "."""
    text = str(text).replace(" = ", "=")
    print(f"{name}: {text}", file=sys.stderr, flush=True)

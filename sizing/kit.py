# Kit access for sizing sweeps
import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = KIT / "libs.tech" / "ngspice" / "models"
OSDI = KIT / "libs.tech" / "ngspice" / "osdi"

# Corners of the specification
CORNERS = {
    "tt": {"mos": "mos_tt", "res": "res_typ", "vdd": 1.2, "temp": 27},
    "ss_hot": {"mos": "mos_ss", "res": "res_wcs", "vdd": 1.08, "temp": 85},
    "ss_cold": {"mos": "mos_ss", "res": "res_wcs", "vdd": 1.08, "temp": 0},
    "ff_cold": {"mos": "mos_ff", "res": "res_bcs", "vdd": 1.32, "temp": 0},
    "ff_hot": {"mos": "mos_ff", "res": "res_bcs", "vdd": 1.32, "temp": 85},
}


def header(corner):
    """Model and temperature lines for one corner."""
    c = CORNERS[corner]
    return (
        f".lib {MODELS}/cornerMOSlv.lib {c['mos']}\n"
        f".lib {MODELS}/cornerRES.lib {c['res']}\n"
        f".temp {c['temp']}\n"
    )


def run(deck, workdir=None):
    """Run one deck in batch mode on one thread; return stdout."""
    folder = Path(workdir or tempfile.mkdtemp(prefix="sizing_"))
    folder.mkdir(parents=True, exist_ok=True)

    # Load the compiled device models without the user's .spiceinit
    init = "".join(f"osdi '{OSDI / name}'\n" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi"))
    (folder / ".spiceinit").write_text(init)
    (folder / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder,
                            capture_output=True, text=True, timeout=600)
    if result.returncode != 0 or "fatal" in result.stdout.lower():
        raise RuntimeError(f"ngspice failed in {folder}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    if workdir is None:
        shutil.rmtree(folder, ignore_errors=True)
    return result.stdout


def table(stdout, columns):
    """Read the numeric rows of an ngspice print listing."""
    rows = []
    for line in stdout.splitlines():
        fields = line.split()
        if len(fields) == columns + 1 and re.fullmatch(r"\d+", fields[0]):
            try:
                rows.append([float(x) for x in fields[1:]])
            except ValueError:
                continue
    if not rows:
        raise RuntimeError("no table in ngspice output")
    return rows


def columns(text, count):
    """Read a wrdata file with a header line of vector names."""
    rows = []
    lines = text.splitlines()
    if not lines:
        raise RuntimeError("empty wrdata file")
    for line in lines[1:]:
        fields = line.split()
        if len(fields) != count:
            raise RuntimeError(f"wrdata line with {len(fields)} fields, expected {count}: {line!r}")
        rows.append([float(x) for x in fields])
    if not rows:
        raise RuntimeError("wrdata file has no rows")
    return rows

#!/usr/bin/env python3
"""Folder headroom from the voltages of labelled nets

The headroom deck writes the voltages of the nets that the layout labels in its top cell,
at two input levels. Extraction renumbers and splits devices but keeps those names, so
this script takes each device's drain, gate and source from the schematic, its VDSAT from
the saturation-voltage table of the corner (sizing/vdsat.csv), and prints the least
VDS - VDSAT over all devices and levels, with the device that sets it.
"""
import argparse
import csv
import math
import os
import sys

import wrdata

VOLTAGE_FILE = "headroom.txt"
SCHEMATIC = "spice/folders.spice"
TABLE = "sizing/vdsat.csv"
CELL = "folders"
INSTANCE = "xfolders"
# The deck ties the folders' VSS to ground, which no column holds
GROUND = "vss"
MOS_MODELS = {"sg13_lv_nmos": 1, "sg13_lv_pmos": -1}


class HeadroomError(Exception):
    """An input is missing, garbled or does not cover the circuit"""


class Device:
    """One MOS of the schematic with its nets in lower case"""

    def __init__(self, name, model, drain, gate, source, w, l, ng):
        self.name, self.model = name, model
        self.drain, self.gate, self.source = drain.lower(), gate.lower(), source.lower()
        self.geometry = geometry_key(model, w, l, ng)

    @property
    def sign(self):
        return MOS_MODELS[self.model]


def size_um(text):
    """Return a SPICE size such as 48u or 0.2u in um"""
    scale = {"u": 1.0, "n": 1e-3, "m": 1e3}
    text = text.lower()
    try:
        if text[-1] in scale:
            return float(text[:-1]) * scale[text[-1]]
        return float(text) * 1e6
    except (ValueError, IndexError):
        raise HeadroomError(f"size '{text}' is not a number") from None


def geometry_key(model, w, l, ng):
    """Name a device geometry the same way in the schematic and the table"""
    return f"{model} w={size_um(w):g}u l={size_um(l):g}u ng={int(ng)}"


def logical_lines(path):
    """Yield the lines of a SPICE file with continuations joined and comments dropped"""
    current = None
    with open(path) as handle:
        for line in handle:
            line = line.strip()
            if not line or line.startswith("*"):
                continue
            if line.startswith("+"):
                if current is None:
                    raise HeadroomError(f"{path}: continuation before any line")
                current += " " + line[1:]
                continue
            if current is not None:
                yield current
            current = line
    if current is not None:
        yield current


def read_devices(path, cell=CELL):
    """Return the MOS devices of one subcircuit; resistors carry no saturation margin"""
    if not os.path.isfile(path):
        raise HeadroomError(f"no schematic {path}")
    devices, inside, found = [], False, False
    for line in logical_lines(path):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            inside = len(fields) > 1 and fields[1].lower() == cell
            found = found or inside
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside or not keyword.startswith("x"):
            continue
        nets = [f for f in fields[1:] if "=" not in f]
        params = dict(f.lower().split("=", 1) for f in fields[1:] if "=" in f)
        model = nets[-1].lower()
        if model not in MOS_MODELS:
            continue
        if len(nets) != 5 or "w" not in params or "l" not in params:
            raise HeadroomError(f"{path}: {fields[0]} is not a MOS with four nets, w and l")
        devices.append(Device(fields[0].lower(), model, nets[0], nets[1], nets[2],
                              params["w"], params["l"], params.get("ng", "1")))
    if not found:
        raise HeadroomError(f"{path}: no subcircuit {cell}")
    if not devices:
        raise HeadroomError(f"{path}: subcircuit {cell} has no MOS")
    return devices


def net_name(column):
    """Return the schematic net of a written column: v(xfolders.f0k0s) is f0k0s"""
    name = column.lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    prefix = INSTANCE + "."
    return name[len(prefix):] if name.startswith(prefix) else name


def read_voltages(path):
    """Return (input level, {net: volts}) for each row of the deck's file

    The first column is the swept input source; the others are named by the nets.
    """
    header, rows = wrdata.read_named(path, HeadroomError)
    if len(header) < 2:
        raise HeadroomError(f"{path}: no net columns")
    levels = []
    for values in rows:
        nets = {}
        for column, value in zip(header[1:], values[1:]):
            nets.setdefault(net_name(column), value)
        levels.append((values[0], nets))
    return levels


def read_table(path, process, temp):
    """Return {geometry: VDSAT in V} for one process and temperature"""
    if not os.path.isfile(path):
        raise HeadroomError(f"no table {path}")
    try:
        wanted = float(temp)
    except ValueError:
        raise HeadroomError(f"temperature '{temp}' is not a number") from None
    with open(path) as handle:
        lines = [line for line in handle if line.strip() and not line.startswith("#")]
    reader = csv.DictReader(lines)
    needed = {"process", "temp_c", "geometry", "vdsat_v"}
    if reader.fieldnames is None or not needed <= set(reader.fieldnames):
        raise HeadroomError(f"{path}: columns {sorted(needed)} needed, found {reader.fieldnames}")
    table = {}
    for number, row in enumerate(reader, start=2):
        try:
            row_temp, vdsat = float(row["temp_c"]), float(row["vdsat_v"])
        except (TypeError, ValueError):
            raise HeadroomError(f"garbled table {path}, row {number}: {row}") from None
        if row["process"] != process or row_temp != wanted:
            continue
        if not math.isfinite(vdsat) or vdsat <= 0:
            raise HeadroomError(f"garbled table {path}, row {number}: VDSAT {vdsat} is not positive")
        table[row["geometry"]] = vdsat
    if not table:
        raise HeadroomError(f"{path} has no saturation voltages for process {process} at {temp} C")
    return table


def margins(devices, levels, table):
    """Return (margin in V, device, level, VDS, VDSAT) for every conducting device and level

    A device whose drain and source are one net carries no current (a gate capacitor).
    VDS is taken from drain to source for NMOS and from source to drain for PMOS.
    """
    results = []
    for device in devices:
        if device.drain == device.source:
            continue
        if device.geometry not in table:
            raise HeadroomError(f"no saturation voltage for {device.name}, {device.geometry}")
        vdsat = table[device.geometry]
        for level, nets in levels:
            def volts(net):
                if net in nets:
                    return nets[net]
                if net == GROUND:
                    return 0.0
                raise HeadroomError(f"net {net} of {device.name} is not in the voltage file")
            vds = device.sign * (volts(device.drain) - volts(device.source))
            results.append((vds - vdsat, device, level, vds, vdsat))
    if not results:
        raise HeadroomError("no conducting device")
    return results


def worst(results):
    """Return the result with the least margin; the first of equals"""
    if not results:
        raise HeadroomError("no margins")
    least = results[0]
    for result in results[1:]:
        if result[0] < least[0]:
            least = result
    return least


def measure(folder, schematic, table_path, process, temp):
    """Return the least margin in V and the line that names its device"""
    print(f"reading {schematic}", file=sys.stderr)
    devices = read_devices(schematic)
    voltage_path = os.path.join(folder, VOLTAGE_FILE)
    print(f"reading {voltage_path}", file=sys.stderr)
    levels = read_voltages(voltage_path)
    print(f"reading {table_path} for process {process} at {temp} C", file=sys.stderr)
    table = read_table(table_path, process, temp)
    results = margins(devices, levels, table)
    conducting = len({r[1].name for r in results})
    print(f"{conducting} conducting devices at {len(levels)} input levels", file=sys.stderr)
    for level, _ in levels:
        least = worst([r for r in results if r[2] == level])
        print(f"VIN {level:.3f} V: least {least[0] * 1e3:.1f} mV at {least[1].name}", file=sys.stderr)
    margin, device, level, vds, vdsat = worst(results)
    line = (f"worst device {device.name} at VIN {level:.3f} V: VDS {vds * 1e3:.1f} mV, "
            f"VDSAT {vdsat * 1e3:.1f} mV")
    return margin, line


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="folder of the deck's files (default: $SIGNOFF_DIR)")
    parser.add_argument("--schematic", default=SCHEMATIC)
    parser.add_argument("--table", default=TABLE)
    args = parser.parse_args(argv[1:])
    process, temp = os.environ.get("SIGNOFF_PROCESS"), os.environ.get("SIGNOFF_TEMP")
    # Progress shares the log that is parsed for figures, so no progress line holds " = ".
    for name, value in (("the deck's folder", args.folder), ("SIGNOFF_PROCESS", process),
                        ("SIGNOFF_TEMP", temp)):
        if not value:
            print(f"error: {name} is not set", file=sys.stderr)
            return 2
    try:
        margin, line = measure(args.folder, args.schematic, args.table, process, temp)
    except HeadroomError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"min_margin_mv = {margin * 1e3:.6g}")
    print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

# Device cells from the IHP PCells
#
# Run inside KLayout with the kit's technology path:
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout \
#     klayout -b -r layout/devices.py -rd cells=build/layout/devices.json -rd out=build/layout/devices
# The list is written by layout/folders.py --devices; each entry names one GDS cell and
# the PCell with its parameters. IHP's PCells are run one at a time, each alone in a
# fresh layout.

import json
import os
import sys

import pya

# Find the IHP PCell library
kit_python = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path.insert(0, kit_python)
sys.path.insert(0, os.path.join(kit_python, "pycell4klayout-api", "source", "python"))
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

LIBRARY = "SG13_dev"

# Read the list of cells
list_path = globals().get("cells", "build/layout/devices.json")
out_dir = globals().get("out", "build/layout/devices")
os.makedirs(out_dir, exist_ok=True)
with open(list_path) as handle:
    entries = json.load(handle)
print(f"devices: {len(entries)} cells from {list_path}")

# Write one PCell per GDS file
for entry in entries:
    layout = pya.Layout()
    layout.dbu = 0.001
    pcell = layout.create_cell(entry["pcell"], LIBRARY, entry["params"])
    if pcell is None:
        raise SystemExit(f"devices: {LIBRARY} has no PCell {entry['pcell']}")
    top = layout.create_cell(entry["cell"])
    top.insert(pya.CellInstArray(pcell.cell_index(), pya.Trans()))
    top.flatten(True)
    # Keep the device's own cell alone in the file
    for index in list(layout.each_cell_top_down()):
        if index != top.cell_index():
            layout.delete_cell(index)
    path = os.path.join(out_dir, entry["cell"] + ".gds")
    layout.write(path)
    box = top.dbbox()
    print(f"devices: {entry['cell']:32s} {box.width():7.3f} x {box.height():7.3f} um")
print(f"devices: wrote {len(entries)} cells to {out_dir}")

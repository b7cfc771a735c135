# Folding amplifiers picture
#
# Draws build/layout/folders.gds into doc/folders_layout.png with the kit's layer colours:
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout \
#     klayout -zz -r layout/plot_folders.py -rd gds=build/layout/folders.gds -rd png=doc/folders_layout.png
# An optional -rd window=x0,y0,x1,y1 (um) draws that part of the core alone.

import os

import pya

gds = globals().get("gds", "build/layout/folders.gds")
png = globals().get("png", "doc/folders_layout.png")
width = int(globals().get("width", "1200"))
window = globals().get("window", "")

# Load the layout with the kit's layer properties
view = pya.LayoutView()
view.load_layout(gds, True)
layers = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
view.load_layer_props(layers)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()

# Size the picture to the layout's aspect, or to the window's
box = view.active_cellview().cell.dbbox()
if window:
    x0, y0, x1, y1 = (float(v) for v in window.split(","))
    box = pya.DBox(x0, y0, x1, y1)
    view.zoom_box(box)
height = max(200, int(width * box.height() / box.width()) + 20)
view.save_image(png, width, height)
print(f"plot_folders: wrote {png} ({width} x {height} px) from {gds}")

# Renders a GDS to a PNG with KLayout in batch, for the design notes:
#   klayout -zz -r tools/layout_png.py -rd gds=build/layout/comparator.gds -rd png=doc/comparator_layout.png
# Optional: -rd cell=NAME (default the top cell), -rd width=PIXELS (default 900).
import os
import sys

import pya

settings = globals()
gds = settings.get("gds", "")
png = settings.get("png", "")
cell = settings.get("cell", "")
width = int(settings.get("width", "900"))


def fail(message):
    # KLayout turns a string given to sys.exit into status 0
    print(f"layout_png: {message}", file=sys.stderr)
    sys.exit(1)


if not gds or not png:
    fail("give -rd gds=FILE -rd png=FILE")
if not os.path.isfile(gds):
    fail(f"no {gds}")

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("text-color", "#000000")
index = view.load_layout(gds, True)
layout = view.cellview(index).layout()

if cell:
    if not layout.has_cell(cell):
        fail(f"no cell {cell} in {gds}")
    view.select_cell(layout.cell(cell).cell_index(), index)

# the kit's colours when the PDK has them, else KLayout's defaults
pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
pdk = os.environ.get("PDK", "sky130A")
properties = os.path.join(pdk_root, pdk, "libs.tech", "klayout", "tech", f"{pdk}.lyp")
if os.path.isfile(properties):
    view.load_layer_props(properties)
    view.add_missing_layers()

view.max_hier()

# frame the cell with a small margin and keep its aspect ratio
top = view.cellview(index).cell
box = top.dbbox()
if box.empty() or box.width() <= 0 or box.height() <= 0:
    fail(f"{top.name} in {gds} is empty")
box = box.enlarged(0.03 * max(box.width(), box.height()))
height = max(1, round(width * box.height() / box.width()))
view.save_image_with_options(png, width, height, 0, 0, 0, box, False)
if not os.path.isfile(png) or os.path.getsize(png) == 0:
    fail(f"{png} was not written")
print(f"layout_png: {png} {width}x{height}")

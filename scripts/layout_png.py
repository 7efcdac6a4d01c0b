#!/usr/bin/env python3
# Layout picture writer
# Makes doc/layout.png from the drawn preamp core (make layout-png).

import os
import sys

import klayout.db as db
import klayout.lay as lay


def fail(message):
    print(f"layout_png: {message}", file=sys.stderr)
    sys.exit(2)


# read arguments
if len(sys.argv) != 3:
    fail("usage: layout_png.py LAYOUT.gds OUTPUT.png")
gds, png = sys.argv[1], sys.argv[2]
if not os.path.isfile(gds):
    fail(f"{gds} does not exist, run make layout first")
pdk = os.environ.get("PDK_ROOT", "")
colours = os.path.join(pdk, "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
if not os.path.isfile(colours):
    fail(f"no layer colours at {colours}, set PDK_ROOT")

# load the layout with the kit's colours
print(f"layout_png: reading {gds}")
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(colours)
view.max_hier()
view.zoom_fit()

# The MIM and top metals hide the amplifier beneath, so they are drawn
# hollow, and the MIM vias not at all.
hidden = {(36, 0), (126, 0), (133, 0), (134, 0), (67, 0)}
for node in view.each_layer():
    if (node.source_layer, node.source_datatype) in hidden:
        node.dither_pattern = 1
    if node.source_datatype != 0 or node.source_layer == 129:
        node.visible = False

# write through a temporary file so that a failed run leaves the old picture
temporary = png + ".tmp.png"
try:
    view.save_image(temporary, 900, 1000)
    os.replace(temporary, png)
except Exception as error:
    if os.path.exists(temporary):
        os.remove(temporary)
    fail(f"cannot write {png}: {error}")
print(f"layout_png: wrote {png}, {os.path.getsize(png) // 1024} kB")

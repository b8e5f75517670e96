"""Draw doc/layout_CELL.png from the layout that layout/CELL.tcl wrote (build/layout/CELL.gds).

    $PYTHON_EXE layout/png.py bt_integrator
    $PYTHON_EXE layout/png.py bt_comparator

KLayout's renderer, all levels of hierarchy, a few drawing layers in flat colours (wells, active,
poly, the poly resistors' implant, li, met1-met4, MIM) so that rows, channels, spines, straps, the
MIM and the load resistors read at a glance. The PNG is generated: commit it with this script.
"""
import os
import sys

import klayout.lay as lay

# image size (pixels) for each drawn cell, about its aspect ratio
SIZES = {"bt_integrator": (1000, 680), "bt_comparator": (660, 900)}
if len(sys.argv) != 2 or sys.argv[1] not in SIZES:
    sys.exit("usage: png.py CELL, CELL one of " + ", ".join(SIZES))
cell = sys.argv[1]
gds = os.path.join("build", "layout", cell + ".gds")
png = os.path.join("doc", "layout_" + cell + ".png")
if not os.path.isfile(gds):
    sys.exit(f"png.py: {gds} is missing (make layout)")

# (name, GDS layer/datatype, colour, dither pattern: 0 solid, 1 hollow, others hatched)
LAYERS = [
    ("dnwell", "64/18", 0xC8B8E0, 1),
    ("nwell", "64/20", 0xB8E0B8, 0),
    ("diff", "65/20", 0x2E8B57, 0),
    ("tap", "65/44", 0x6B8E23, 0),
    ("poly", "66/20", 0xD03030, 0),
    ("rpm", "86/20", 0xF4C8C8, 0),
    ("li", "67/20", 0x7090D0, 5),
    ("met1", "68/20", 0x5050B0, 0),
    ("met2", "69/20", 0x00A0C0, 0),
    ("met3", "70/20", 0xE08020, 0),
    ("capm", "89/44", 0x909090, 0),
    ("met4", "71/20", 0x404040, 1),
]

view = lay.LayoutView()
view.load_layout(gds, True)
style = {src + "@1": (colour, dither) for name, src, colour, dither in LAYERS}
it = view.begin_layers()
while not it.at_end():
    node = it.current().dup()
    if node.source in style:
        colour, dither = style[node.source]
        node.fill_color = node.frame_color = 0xFF000000 | colour
        node.dither_pattern = dither
        node.visible = True
    else:
        node.visible = False
    view.set_layer_properties(it, node)
    it.next()
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
width, height = SIZES[cell]
view.save_image_with_options(png, width, height, 0, 0, 0, view.box(), False)
print(f"wrote {png} ({os.path.getsize(png) // 1024} kB)")

"""Generates doc/layout_th.png, the picture of the drawn track-and-hold.

Usage: $PYTHON_EXE layout/picture.py build/layout/bloss_th.gds doc/layout_th.png
"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

SIZE_PX = 640

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()

# Fill patterns turn to noise at this scale, so every layer is drawn as an outline,
# and the implant and marker layers are left out.
shown = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (134, 0), (31, 0), (36, 0)}
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    source = props.source_layer, props.source_datatype
    props.visible = source in shown
    props.dither_pattern = 1
    props.transparent = True
    view.set_layer_properties(layer, props)
    layer.next()

view.zoom_fit()
cell = view.active_cellview().layout().top_cell()
box = cell.dbbox()
height = int(SIZE_PX * box.height() / box.width())
view.save_image(png, SIZE_PX, height)

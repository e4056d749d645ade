#!/usr/bin/env python3
"""Render a block's GDS to a PNG with KLayout in batch mode, in the kit's layer colours.

Usage: $PYTHON_EXE scripts/plot_layout.py build/gds/BLOCK.gds doc/layout_BLOCK.png [width_px]

The layer properties come from $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp. Fill and
marker layers that only clutter a picture of the devices and wires are hidden.
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 900
lyp = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
# what a reader of the picture needs: wells, diffusion, poly, contacts, Metal1 to Metal3, vias
SHOWN = {(31, 0), (1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (14, 0)}

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.load_layer_props(lyp)
it = view.begin_layers()
while not it.at_end():
    node = it.current()
    node.visible = (node.source_layer, node.source_datatype) in SHOWN
    it.next()
view.max_hier()
view.zoom_fit()
box = view.active_cellview().cell.dbbox()
height = max(200, int(width * box.height() / box.width()))
view.save_image(png, width, height)
print(f"{png}: {width} x {height} px, {box.width():.2f} x {box.height():.2f} um")

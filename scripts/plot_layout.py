#!/usr/bin/env python3
"""Render a block's GDS to a PNG with KLayout in batch mode, in the kit's layer colours.

Usage: python3 scripts/plot_layout.py build/gds/BLOCK.gds doc/layout_BLOCK.png [width_px]
Needs the klayout Python module and $PDK_ROOT (for ihp-sg13g2's layer properties).
"""
import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 1200

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech",
                                   "sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
box = view.active_cellview().cell.dbbox().enlarged(1.0, 1.0)
height = max(100, int(width * box.height() / box.width()))
view.resize(width, height)
view.zoom_box(box)
view.save_image(png, width, height)
print(f"{png}: {width} x {height} px, {box.width():.2f} x {box.height():.2f} um")

#!/usr/bin/env python3
"""Render a block's GDS to a small PNG with KLayout, in batch mode, with the kit's layer colours.

Usage: $PYTHON_EXE scripts/plot_layout.py build/gds/BLOCK.gds doc/layout_BLOCK.png [pixels]

A MIM capacitor over the block would hide everything under it, so its plates (Metal5,
TopMetal1, MIM and their vias) are drawn as outlines only; label text is left out.
"""
import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
pixels = int(sys.argv[3]) if len(sys.argv) > 3 else 900

OUTLINE = {(36, 0), (67, 0), (126, 0)}          # MIM, Metal5, TopMetal1
HIDDEN = {(129, 0), (125, 0), (189, 4)}         # Vmim, TopVia1, prBoundary
HOLLOW = 1                                      # KLayout's hollow stipple

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("text-visible", "false")
view.set_config("grid-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
it = view.begin_layers()
while not it.at_end():
    props = it.current()
    key = (props.source_layer, props.source_datatype)
    if key in HIDDEN or props.source_datatype not in (0,):
        props.visible = False
    elif key in OUTLINE:
        props.dither_pattern = HOLLOW
        props.width = 2
    view.set_layer_properties(it, props)
    it.next()
view.max_hier()
view.zoom_fit()
view.save_image(png, pixels, pixels)

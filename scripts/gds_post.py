#!/usr/bin/env python3
"""Add to a Magic-written GDS the layers that Magic's IHP output leaves out.

Usage: python3 scripts/gds_post.py build/gds/BLOCK.gds   (rewrites the file in place)

Magic writes the kit's rppd resistor without its EXTBlock layer (111/0), which the kit's
DRC deck asks for over the resistor (tools: IHP traps). Here EXTBlock is drawn over each
PolyRes (128/0) shape. A GDS with no rppd is written back unchanged.
"""
import sys

import klayout.db as db

POLYRES = (128, 0)
EXTBLOCK = (111, 0)

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
src = layout.find_layer(*POLYRES)
if src is not None:
    dst = layout.layer(*EXTBLOCK)
    for cell in layout.each_cell():
        region = db.Region(cell.shapes(src))
        if not region.is_empty():
            cell.shapes(dst).insert(region.merged())
layout.write(path)

#!/usr/bin/env python3
"""Add to a Magic-written GDS the layers that Magic's IHP output leaves out.

Usage: python3 scripts/gds_post.py build/gds/BLOCK.gds   (rewrites the file in place)

Magic writes the kit's poly resistors without their EXTBlock layer (111/0): its cifout rule for
EXTBlock yields nothing here. The kit's DRC deck asks for it (Rppd.d: 0.18 um around the
resistor's GatPoly), and Magic reads a resistor back from GDS only where it is present. It is
drawn here as the kit's own rppd PCell draws it (rppd_code.py, b = 0):
  - over each contact head, the head's GatPoly grown by 0.18 um (Rppd_b, the pSD overlap);
  - over the body, the SalBlock that covers it, 0.2 um each side of the PolyRes (Sal_c).
Neighbouring resistors' EXTBlock closer than 0.31 um (EXTB.b) is joined, as Magic's rule meant to.
The shapes are flattened into each top cell. A GDS without PolyRes (128/0) is not written at all.
"""
import sys

import klayout.db as db

GATPOLY, POLYRES, SALBLOCK, EXTBLOCK = (5, 0), (128, 0), (28, 0), (111, 0)
HEAD_GROW = 0.18      # Rppd_b: EXTBlock (and pSD) beyond the head's GatPoly
BODY_GROW = 0.20      # Sal_c: SalBlock (and EXTBlock) beyond the body's sides
EXTB_SPACE = 0.31     # EXTB.b: narrower gaps between EXTBlock shapes are filled

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
dbu = layout.dbu


def flat(cell, spec):
    index = layout.find_layer(*spec)
    return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))


tops = [cell for cell in layout.top_cells() if not flat(cell, POLYRES).is_empty()]
if not tops:
    sys.exit(0)
for top in tops:
    body = flat(top, POLYRES).merged()
    # body and heads of every resistor: the poly pieces that the PolyRes bodies touch
    device = (flat(top, GATPOLY) + body).merged().interacting(body)
    heads = device.sized(round(HEAD_GROW / dbu))
    sides = flat(top, SALBLOCK) & body.sized(round(BODY_GROW / dbu))
    extb = (heads + sides).merged()
    half = round(EXTB_SPACE / 2 / dbu)
    extb = extb.sized(half).sized(-half)
    top.shapes(layout.layer(*EXTBLOCK)).insert(extb)
layout.write(path)

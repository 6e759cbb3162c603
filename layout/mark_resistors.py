"""Add the EXTBlock marker (111/0) over every rppd body in a GDS written by Magic.

Magic writes the kit's poly resistors without it, and the kit's DRC and LVS decks need it.
"""
import sys

import klayout.db as db

GATPOLY = (5, 0)
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
top = layout.top_cell()


def region(spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


# An rppd is salicide-blocked poly. The marker covers its body and both contact heads,
# 0.18 um beyond the poly as the kit's own generator draws it.
poly = region(GATPOLY)
blocks = region(SALBLOCK).interacting(poly)
marker = db.Region()
for block in blocks.each():
    body = poly.interacting(db.Region(block)) + db.Region(block)
    marker.insert(body.bbox().enlarged(int(round(0.18 / layout.dbu))))
if not marker.is_empty():
    top.shapes(layout.layer(*EXTBLOCK)).insert(marker.merged())
    layout.write(path)

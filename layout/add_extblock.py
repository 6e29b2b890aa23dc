"""Add EXTBlock over every rppd body and its heads, which Magic leaves out of its GDS."""
import sys

import klayout.db as db

POLY_RES = (128, 0)
GAT_POLY = (5, 0)
EXT_BLOCK = (111, 0)
MARGIN_UM = 0.18

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
top = layout.top_cell()

# Find each resistor's body and the poly heads that touch it
def flat(layer):
    index = layout.find_layer(*layer)
    return db.Region() if index is None else db.Region(top.begin_shapes_rec(index))

body = flat(POLY_RES).merged()
heads = flat(GAT_POLY).interacting(body.sized(10))
margin = int(round(MARGIN_UM / layout.dbu))
blocks = db.Region()
for polygon in (body + heads).merged().each():
    blocks.insert(polygon.bbox().enlarged(margin, margin))

# Write the marker into the top cell
top.shapes(layout.layer(*EXT_BLOCK)).insert(blocks.merged())
layout.write(path)
print(f"{path}: EXTBlock over {blocks.merged().count()} rppd resistors")

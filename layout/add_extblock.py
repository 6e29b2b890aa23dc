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
margin = int(round(MARGIN_UM / layout.dbu))
poly_res = layout.layer(*POLY_RES)
gat_poly = layout.layer(*GAT_POLY)
ext_block = layout.layer(*EXT_BLOCK)

# Mark each resistor in the cell that draws it, so that a reader of the hierarchy sees it too
count = 0
for cell in layout.each_cell():
    body = db.Region(cell.shapes(poly_res)).merged()
    if body.is_empty():
        continue
    heads = db.Region(cell.shapes(gat_poly)).interacting(body.sized(10))
    blocks = db.Region()
    for polygon in (body + heads).merged().each():
        blocks.insert(polygon.bbox().enlarged(margin, margin))
    cell.shapes(ext_block).insert(blocks.merged())
    count += blocks.merged().count()

layout.write(path)
print(f"{path}: EXTBlock over {count} rppd resistors")

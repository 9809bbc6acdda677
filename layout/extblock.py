"""Add EXTBlock (111/0) over every rppd body and its heads in a GDS that Magic wrote."""
import sys

import klayout.db as db

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
poly = layout.layer(5, 0)
polyres = layout.layer(128, 0)
extblock = layout.layer(111, 0)
grow = round(0.18 / layout.dbu)
for cell in layout.each_cell():
    body = db.Region(cell.shapes(polyres))
    if body.is_empty():
        continue
    heads = db.Region(cell.shapes(poly)).interacting(body)
    cell.shapes(extblock).insert((heads + body).merged().sized(grow))
layout.write(path)

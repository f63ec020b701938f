"""Copies every PolyRes shape (128/0) onto EXTBlock (111/0), which Magic leaves out of rppd."""
import sys

import klayout.db as db

source, target = sys.argv[1], sys.argv[2]
layout = db.Layout()
layout.read(source)
polyres, extblock = layout.layer(128, 0), layout.layer(111, 0)
for cell in layout.each_cell():
    cell.shapes(extblock).insert(cell.shapes(polyres))
layout.write(target)

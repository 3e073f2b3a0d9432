"""EXTBlock over rppd: Magic writes rppd without EXTBlock (111/0), which the kit's DRC and
Magic's own GDS reading need to see the resistor.

Usage (KLayout's Python): extblock.py SRC.gds DST.gds X1 Y1 X2 Y2   (um, in the top cell)
"""
import sys

import klayout.db as db

src, dst = sys.argv[1:3]
x1, y1, x2, y2 = (float(v) for v in sys.argv[3:7])
ly = db.Layout()
ly.read(src)
top = ly.top_cell()
top.shapes(ly.layer(111, 0)).insert(db.DBox(x1, y1, x2, y2))
ly.write(dst)
print(f"EXTBlock {x1:.2f} {y1:.2f} {x2:.2f} {y2:.2f} in {top.name}")

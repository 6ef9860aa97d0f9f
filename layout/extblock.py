import sys

import klayout.db as db

gds, boxes = sys.argv[1], sys.argv[2]
layout = db.Layout()
layout.read(gds)
top = layout.top_cell()
layer = layout.layer(111, 0)

# Rppd.d asks 0.18 um of EXTBlock around the resistor's poly, which the box is
for line in open(boxes):
    x1, y1, x2, y2 = (float(word) for word in line.split())
    top.shapes(layer).insert(db.DBox(x1 - 0.18, y1 - 0.18, x2 + 0.18, y2 + 0.18))
layout.write(gds)

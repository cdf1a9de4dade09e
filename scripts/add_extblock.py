# Add EXTBlock to the rppd cells that Magic writes
#
# Usage: $PYTHON_EXE scripts/add_extblock.py IN.gds OUT.gds
# Magic writes rppd without EXTBlock (111/0), so the kit's extraction sees no
# device there.  Each cell with shapes on the rppd marker (128/0) and none on
# 111/0 gets a 111/0 box over its bbox.
import sys

import klayout.db as db

if len(sys.argv) != 3:
    sys.exit("usage: add_extblock.py IN.gds OUT.gds")

layout = db.Layout()
layout.read(sys.argv[1])
marker = layout.find_layer(128, 0)
extblock = layout.layer(111, 0)

# Box each rppd cell
count = 0
if marker is not None:
    for cell in layout.each_cell():
        if cell.shapes(marker).is_empty() or not cell.shapes(extblock).is_empty():
            continue
        cell.shapes(extblock).insert(cell.bbox())
        count += 1

layout.write(sys.argv[2])
print("add_extblock: %d rppd cells boxed, wrote %s" % (count, sys.argv[2]))

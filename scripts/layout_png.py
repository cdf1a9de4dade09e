# Layout picture for the documents
#
# Writes a PNG of a GDS cell with the kit's layer colours, for doc/. Run by
# make layout-png; the picture is generated, so commit it with this script.

import os
import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 900
kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# Size the picture to the cell
layout = db.Layout()
layout.read(gds)
box = layout.top_cell().dbbox()
height = int(width * box.height() / box.width()) + 1

# Draw every level with the kit's colours on white
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(kit)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_box(box.enlarged(box.width() * 0.01, box.height() * 0.01))
view.save_image(png, width, height)
print(f"wrote {png}, {width} x {height} px, cell {box.width():.1f} x {box.height():.1f} um")

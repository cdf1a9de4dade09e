# Rule test cells

import os
import sys

import klayout.db as db

LAYERS = {
    "Activ": (1, 0), "pSD": (14, 0), "Cont": (6, 0), "Metal1": (8, 0),
    "Metal3": (30, 0), "TopMetal2": (134, 0),
}

# Cell, then layer and box in um
CASES = {
    "lu_far": [("Activ", 0, 0, 2, 10), ("Activ", 27, 4, 29, 6), ("pSD", 26.7, 3.7, 29.3, 6.3)],
    "lu_near": [("Activ", 0, 0, 2, 10), ("Activ", 17, 4, 19, 6), ("pSD", 16.7, 3.7, 19.3, 6.3)],
    "lu_long": [("Activ", 0, 0, 40, 2), ("Activ", -3, 0, -1, 2), ("pSD", -3.3, -0.3, -0.7, 2.3)],
    "lu_no_psd": [("Activ", 0, 0, 2, 10), ("Activ", 17, 4, 19, 6)],
    "m1_close": [("Metal1", 0, 0, 0.5, 2), ("Metal1", 0.7, 0, 1.2, 2)],
    "m1_apart": [("Metal1", 0, 0, 0.5, 2), ("Metal1", 0.72, 0, 1.22, 2)],
    "m1_wide_close": [("Metal1", 0, 0, 12, 12), ("Metal1", 12.5, 0, 24.5, 12)],
    "m1_wide_apart": [("Metal1", 0, 0, 12, 12), ("Metal1", 12.6, 0, 24.6, 12)],
    "m3_close": [("Metal3", 0, 0, 0.5, 2), ("Metal3", 0.73, 0, 1.23, 2)],
    "m3_apart": [("Metal3", 0, 0, 0.5, 2), ("Metal3", 0.74, 0, 1.24, 2)],
    "tm2_close": [("TopMetal2", 0, 0, 6, 60), ("TopMetal2", 10.9, 0, 16.9, 60)],
    "tm2_apart": [("TopMetal2", 0, 0, 6, 60), ("TopMetal2", 11, 0, 17, 60)],
}


def write(folder, name, draw):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    draw(layout, cell)
    layout.write(os.path.join(folder, name + ".gds"))


def boxes(shapes):
    def draw(layout, cell):
        for layer, x1, y1, x2, y2 in shapes:
            index = layout.layer(*LAYERS[layer])
            cell.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    return draw


def kit_npn(strip_ring):
    # Copy the kit's npn13G2 flat, and drop its p+ ring when asked
    def draw(layout, cell):
        kit = db.Layout()
        kit.read(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"))
        source = kit.cell("npn13G2")
        for index in kit.layer_indexes():
            region = db.Region(source.begin_shapes_rec(index))
            info = kit.get_info(index)
            if strip_ring and (info.layer, info.datatype) == (1, 0):
                region = region.merged().not_interacting(db.Region(db.Box(-3150, -3130, -2650, 3580)))
            cell.shapes(layout.layer(info)).insert(region)
    return draw


folder = sys.argv[1]
for name, shapes in CASES.items():
    write(folder, name, boxes(shapes))
write(folder, "npn_kit", kit_npn(False))
write(folder, "npn_no_ring", kit_npn(True))
print(f"drew {len(CASES) + 2} cells in {folder}")

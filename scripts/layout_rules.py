# Latch-up and wide-metal rules

import math
import sys

import klayout.db as db

# Layers of the kit's layer map (sg13g2.lyp)
LAYERS = [
    ("Activ", 1, 0),
    ("pSD", 14, 0),
    ("nSD.block", 7, 21),
    ("NWell", 31, 0),
    ("PWell.block", 46, 21),
    ("DigiSub", 60, 0),
    ("TRANS", 26, 0),
    ("Cont", 6, 0),
    ("Metal1", 8, 0),
    ("Via1", 19, 0),
    ("Metal2", 10, 0),
    ("Via2", 29, 0),
    ("Metal3", 30, 0),
    ("Via3", 49, 0),
    ("Metal4", 50, 0),
    ("Via4", 66, 0),
    ("Metal5", 67, 0),
    ("TopVia1", 125, 0),
    ("TopVia2", 133, 0),
    ("TopMetal2", 134, 0),
    ("IND", 27, 0),
]

LATCHUP_REACH = 20.0

# Rule, layer, width above, run above, least space
SPACING_RULES = [
    ("M1.e", "Metal1", 0.3, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.6),
] + [
    (f"M{n}.{suffix}", f"Metal{n}", width, run, space)
    for n in range(2, 6)
    for suffix, width, run, space in (("e", 0.39, 1.0, 0.24), ("f", 10.0, 10.0, 0.6))
] + [
    ("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
]


def fail(message):
    sys.stderr.write(f"layout_rules.py: {message}\n")
    sys.exit(2)


def pick_cell(layout, name):
    if name != "-":
        cell = layout.cell(name)
        if cell is None:
            fail(f"cell {name} is not in the GDS")
        return cell
    tops = list(layout.top_cells())
    if len(tops) != 1:
        fail("the GDS has %d top cells (%s), name one" % (len(tops), " ".join(c.name for c in tops)))
    return tops[0]


def circle(radius, sides=64):
    # Circumscribe the circle so that every point outside lies beyond the radius
    outer = radius / math.cos(math.pi / sides)
    return db.Polygon([
        db.Point(round(outer * math.cos(2 * math.pi * (i + 0.5) / sides)),
                 round(outer * math.sin(2 * math.pi * (i + 0.5) / sides)))
        for i in range(sides)
    ])


def segment_distance(point, edge):
    ax, ay, bx, by = edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y
    dx, dy = bx - ax, by - ay
    length = dx * dx + dy * dy
    t = 0.0 if length == 0 else max(0.0, min(1.0, ((point.x - ax) * dx + (point.y - ay) * dy) / length))
    return math.hypot(point.x - ax - t * dx, point.y - ay - t * dy)


def latchup(regions, chip, dbu):
    # Derive the wells and ties as the kit's deck does
    pwell = chip - regions["PWell.block"] - regions["NWell"]
    digisub = regions["DigiSub"]
    pwell -= digisub - digisub.sized(-round(0.001 / dbu))
    activ = regions["Activ"]
    psd = regions["pSD"]
    nact_fet = (activ - (psd + regions["nSD.block"])) & pwell
    ptap = (activ & psd) & pwell

    # Flag every part of N+ beyond the reach of a tie
    # The kit's deck grows the ties in 40 octagon steps of 0.5 um and flags an
    # N+ polygon only when no part of it comes near a tie. This grows them by a
    # 64-sided polygon around a 20 um circle and flags each part that lies
    # farther, as the rule's text asks for any portion of the N+ area.
    reach = ptap.minkowski_sum(circle(LATCHUP_REACH / dbu)).merged()
    beyond = nact_fet - reach

    # Measure each part at its vertex farthest from a tie
    tie_edges = list(ptap.edges().each())
    found = []
    for polygon in beyond.each():
        worst_point, worst = None, -1.0
        for point in polygon.each_point_hull():
            distance = min((segment_distance(point, edge) for edge in tie_edges), default=math.inf)
            if distance > worst:
                worst_point, worst = point, distance
        value = "none" if math.isinf(worst) else "%.4f" % (worst * dbu)
        found.append((value, worst_point.x * dbu, worst_point.y * dbu))
    return found


def spacing(metal, exclude, width, run, space, dbu):
    # Keep the wide parts by shrinking and growing back, as the kit's deck does
    half = round(width / 2 / dbu)
    lines = metal - exclude if exclude is not None else metal
    wide = lines.sized(-half).sized(half)

    # Check every space, then keep those beside a wide line
    # The kit's deck checks the metal against its wide parts with shielding.
    # Between two wide lines, the far line's own edge then shields the gap, so
    # the deck finds nothing there. A plain space check on the metal, kept
    # where one edge runs along a wide part, finds both kinds of gap.
    along = wide.sized(1)
    pairs = metal.space_check(round(space / dbu), False, db.Region.Euclidian,
                              None, round(run / dbu) + 1, None)
    found = []
    for pair in pairs.each():
        if not any(edge.length() > 2 for side in (pair.first, pair.second)
                   for edge in db.Edges(side).inside_part(along).each()):
            continue
        center = pair.bbox().center()
        found.append(("%.4f" % (pair.distance() * dbu), center.x * dbu, center.y * dbu))
    return found


def main():
    if len(sys.argv) != 4:
        fail("usage: layout_rules.py GDS CELL|- REPORT")
    gds, name, report = sys.argv[1:]

    # Read the layout
    layout = db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as error:
        fail(f"cannot read {gds}: {error}")
    cell = pick_cell(layout, name)
    dbu = layout.dbu

    # Flatten every layer of the cell
    regions, counts = {}, {}
    for label, number, datatype in LAYERS:
        index = layout.find_layer(number, datatype)
        region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
        counts[label] = region.count()
        regions[label] = region.merged()
    chip = db.Region(cell.bbox())

    # Check the rules
    results = [("LU.b", "max", LATCHUP_REACH, latchup(regions, chip, dbu))]
    for rule, metal, width, run, space in SPACING_RULES:
        exclude = regions["IND"] if metal == "TopMetal2" else None
        results.append((rule, "min", space, spacing(regions[metal], exclude, width, run, space, dbu)))

    # Write the report
    with open(report, "w") as channel:
        channel.write("layout_rules 1\n")
        channel.write(f"cell {cell.name}\n")
        channel.write(f"dbu {dbu:g}\n")
        for label, number, datatype in LAYERS:
            channel.write(f"layer {label} {number}/{datatype} {counts[label]}\n")
        for rule, kind, limit, found in results:
            channel.write(f"rule {rule} {kind} {limit:g} {len(found)}\n")
            for value, x, y in found:
                channel.write(f"violation {rule} {value} {x:.4f} {y:.4f}\n")
        channel.write("end\n")


main()

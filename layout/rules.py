import math
import sys

import klayout.db as db

TIE_REACH = 20.0
PEN_SIDES = 64
GDS_HEADER = b"\x00\x06\x00\x02"

# rule, layer name, layer, wider than, run above, min space (um), as in the kit's decks
SPACING = [
    ("M1.e", "Metal1", 8, 0.3, 1.0, 0.22),
    ("M1.f", "Metal1", 8, 10.0, 10.0, 0.6),
    *[
        (f"M{number}.{suffix}", f"Metal{number}", layer, width, run, space)
        for number, layer in ((2, 10), (3, 30), (4, 50), (5, 67))
        for suffix, width, run, space in (("e", 0.39, 1.0, 0.24), ("f", 10.0, 10.0, 0.6))
    ],
    ("TM2.bR", "TopMetal2", 134, 5.0, 50.0, 5.0),
]
IND = 27


def load(argv):
    if len(argv) not in (2, 3):
        raise RuntimeError("usage: rules.py FILE.gds [TOPCELL]")
    path = argv[1]
    with open(path, "rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise RuntimeError(f"{path}: not a GDS file")
    layout = db.Layout()
    layout.read(path)
    if len(argv) == 3:
        cell = layout.cell(argv[2])
        if cell is None:
            raise RuntimeError(f"{path}: no cell {argv[2]}")
        return layout, cell
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuntimeError(f"{path}: {len(tops)} top cells, name one")
    return layout, tops[0]


def flat(layout, cell, layer, datatype=0):
    index = layout.find_layer(layer, datatype)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def tie_distance(edges, point, reach):
    if edges.is_empty():
        return math.inf
    while True:
        window = db.Region(db.Box(point, point).enlarged(reach, reach))
        candidates = edges.interacting(window).each()
        near = min((edge.euclidian_distance(point) for edge in candidates), default=math.inf)
        if near <= reach:
            return near
        reach *= 2


def latchup(layout, cell):
    dbu = layout.dbu
    activ = flat(layout, cell, 1)
    psd = flat(layout, cell, 14)
    pwell = db.Region(cell.bbox()) - flat(layout, cell, 46, 21) - flat(layout, cell, 31)
    nplus = (activ - (psd + flat(layout, cell, 7, 21))) & pwell

    # stricter than the kit's ptap: p+ without a contact, such as an npn13G2's ring, is no tie
    ties = (activ & psd & pwell).overlapping(flat(layout, cell, 6))

    # a polygon inscribed in the 20 um circle, coordinates cut toward its centre, so that the
    # growth accepts no point beyond 20 um (it falls short by about 25 nm between vertices)
    reach = round(TIE_REACH / dbu)
    angles = [2 * math.pi * side / PEN_SIDES for side in range(PEN_SIDES)]
    pen = db.Polygon([db.Point(int(reach * math.cos(a)), int(reach * math.sin(a))) for a in angles])
    outside = nplus - ties.minkowski_sum(pen)

    # report each part outside by its farthest vertex
    edges = ties.edges()
    findings = []
    for part in outside.each():
        points = list(part.each_point_hull())
        for hole in range(part.holes()):
            points += list(part.each_point_hole(hole))
        distances = [(tie_distance(edges, point, reach), point) for point in points]
        distance, point = max(distances, key=lambda item: item[0])
        value = "no contacted tie" if distance == math.inf else f"{distance * dbu:.3f} um from a tie"
        findings.append(("LU.b", "N+ Activ 1/0", point.x * dbu, point.y * dbu, f"{value}, max {TIE_REACH:g}"))
    return findings


def spacing(layout, cell, rule, name, layer, width, run, space):
    dbu = layout.dbu
    metal = flat(layout, cell, layer)

    # as in the kit, TopMetal2 under IND (27/0) is never wide
    base = metal - flat(layout, cell, IND) if layer == 134 else metal
    half = round(width / 2 / dbu)
    wide = base.sized(-half).sized(half)

    # check unshielded: shielded, as in the kit's decks, two wide lines facing each other
    # pass at any gap; unshielded such a gap comes twice, so touching markers are merged
    projection = round((run + 0.001) / dbu)
    pairs = metal.separation_check(wide, round(space / dbu), shielded=False, min_projection=projection)
    findings = []
    for marker in pairs.polygons().merged().each():
        closest = min(pairs.interacting(db.Region(marker)).each(), key=lambda pair: pair.distance())
        center = closest.bbox().center()
        value = f"space {closest.distance() * dbu:.3f} um, min {space:g}"
        findings.append((rule, f"{name} {layer}/0", center.x * dbu, center.y * dbu, value))
    return findings


def main(argv):
    # exit 2 on any failure: Python's own exit 1 would read as a violation
    try:
        layout, cell = load(argv)
        findings = latchup(layout, cell)
        for rule in SPACING:
            findings += spacing(layout, cell, *rule)
    except Exception as error:
        print(f"rules: cannot check: {error}", file=sys.stderr)
        return 2

    for rule, layer, x, y, value in findings:
        print(f"{rule} {layer} at ({x:.3f}, {y:.3f}) um: {value}")
    print(f"violations: {len(findings)}")
    return 1 if findings else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

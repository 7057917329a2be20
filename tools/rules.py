"""Measure LU.b and the wide-metal spacing rules of SG13G2 on a GDS."""

import argparse
import math
import os
import sys

import klayout.db as db

# layers of the kit's layer table
ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)
INDUCTOR = (27, 0)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# SG13G2 Layout Rules, sections 5.16, 5.17, 5.25 and 7.2, all in um
LATCHUP_REACH = 20.0
SPACING = [
    # rule, layer, least space, width above, parallel run above
    ("M1.e", "Metal1", 0.22, 0.3, 1.0),
    ("M1.f", "Metal1", 0.6, 10.0, 10.0),
    *[(f"M{n}.{rule}", f"Metal{n}", space, width, run)
      for n in range(2, 6)
      for rule, space, width, run in (("e", 0.24, 0.39, 1.0), ("f", 0.6, 10.0, 10.0))],
    ("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0),
]

# The spacing search looks this far past each limit, so the smallest space
# reported is the closest wide pair even when it holds.
SEARCH = 2.0


class InputError(Exception):
    pass


def load(path, name):
    if not os.path.isfile(path):
        raise InputError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise InputError(f"{path}: cannot be read ({error})")
    if name is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(cell.name for cell in tops) or "none"
            raise InputError(f"{path}: give --cell, top cells are {names}")
        return layout, tops[0]
    if not layout.has_cell(name):
        raise InputError(f"{path}: no cell {name}")
    return layout, layout.cell(name)


def shapes(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def um(layout, value):
    return value * layout.dbu


def point(layout, x, y):
    return f"({um(layout, x):.3f}, {um(layout, y):.3f})"


def box(layout, bbox):
    return f"{point(layout, bbox.left, bbox.bottom)} to {point(layout, bbox.right, bbox.top)}"


# latch-up

def hull(points):
    """Convex hull, counter-clockwise from the lowest point on the left."""
    points = sorted(set(points))

    def chain(ordered):
        kept = []
        for p in ordered:
            while len(kept) >= 2 and cross(kept[-2], kept[-1], p) <= 0:
                kept.pop()
            kept.append(p)
        return kept[:-1]

    return chain(points) + chain(reversed(points))


def cross(origin, a, b):
    return (a[0] - origin[0]) * (b[1] - origin[1]) - (a[1] - origin[1]) * (b[0] - origin[0])


def circle(radius):
    # Enough sides to keep the inscribed polygon within half a database unit
    # of the circle, a multiple of four so that the axes are exact.
    sides = 4 * max(4, math.ceil(math.pi * math.sqrt(radius) / 4))
    return hull([(round(radius * math.cos(2 * math.pi * k / sides)),
                  round(radius * math.sin(2 * math.pi * k / sides)))
                 for k in range(sides)])


def lowest_first(points):
    start = min(range(len(points)), key=lambda k: (points[k][1], points[k][0]))
    return points[start:] + points[:start]


def minkowski(first, second):
    """Sum of two convex polygons given as counter-clockwise hulls."""
    # both walks start at their lowest point so that the edge angles merge
    first = lowest_first(first)
    second = lowest_first(second)
    first = first + first[:2]
    second = second + second[:2]
    total = []
    i = j = 0
    while i < len(first) - 2 or j < len(second) - 2:
        total.append((first[i][0] + second[j][0], first[i][1] + second[j][1]))
        step = ((first[i + 1][0] - first[i][0]) * (second[j + 1][1] - second[j][1])
                - (first[i + 1][1] - first[i][1]) * (second[j + 1][0] - second[j][0]))
        if step >= 0 and i < len(first) - 2:
            i += 1
        if step <= 0 and j < len(second) - 2:
            j += 1
    return total


def beyond(area, pieces, radius):
    """Parts of area farther than radius from every tie piece."""
    # klayout's own Minkowski sum takes seconds on a circle this fine, so
    # each convex tie piece is summed here
    disk = circle(radius)
    reach = db.Region()
    for piece in pieces:
        points = minkowski(piece, disk) if radius > 0 else piece
        reach.insert(db.Polygon([db.Point(x, y) for x, y in points]))
    return area - reach.merged()


def latchup(layout, cell):
    activ = shapes(layout, cell, ACTIV)
    if activ.is_empty():
        raise InputError(f"{cell.name}: no Activ {ACTIV[0]}/{ACTIV[1]}, LU.b cannot be measured")
    psd = shapes(layout, cell, PSD)
    nwell = shapes(layout, cell, NWELL)
    contacts = shapes(layout, cell, CONT)
    digisub = shapes(layout, cell, DIGISUB)

    # derived as in the kit's deck
    chip = db.Region(cell.bbox())
    pwell = chip - shapes(layout, cell, PWELL_BLOCK) - nwell - (digisub - digisub.sized(-1))
    n_plus = ((activ - (psd + shapes(layout, cell, NSD_BLOCK))) & pwell).merged()
    p_tap = ((activ & psd) & pwell).merged()

    # A tie must hold a contact, which the kit's deck does not ask, so
    # floating P+ diffusion never counts.
    ties = p_tap.interacting(contacts)
    pieces = [hull([(p.x, p.y) for p in piece.each_point_hull()])
              for piece in ties.decompose_convex_to_region().each()]

    rule = "LU.b"
    limit = round(LATCHUP_REACH / layout.dbu)
    if n_plus.is_empty():
        return [f"{rule}: no N+ area outside the N-well"], []
    if ties.is_empty():
        return ([f"{rule}: no substrate tie, limit {LATCHUP_REACH:.3f} um"],
                [f"{rule} violation: no substrate tie for the N+ area over "
                 f"{box(layout, n_plus.bbox())}"])

    # The largest distance is found by bisection on the reach of the ties;
    # the last uncovered piece marks the farthest N+ point.
    far = beyond(n_plus, pieces, limit)
    if far.is_empty():
        near, distant = 0, limit
    else:
        bbox = n_plus.bbox() + ties.bbox()
        near, distant = limit, math.ceil(math.hypot(bbox.width(), bbox.height()))
    farthest = far if not far.is_empty() else n_plus
    while distant - near > 1:
        middle = (near + distant) // 2
        left = beyond(n_plus, pieces, middle)
        if left.is_empty():
            distant = middle
        else:
            near, farthest = middle, left
    spot = next(farthest.each()).bbox().center()
    status = "held" if far.is_empty() else "violated"
    figures = [f"{rule}: largest N+ distance to a substrate tie {um(layout, distant):.3f} um "
               f"at {point(layout, spot.x, spot.y)}, limit {LATCHUP_REACH:.3f} um, {status}"]
    violations = [f"{rule} violation: N+ more than {LATCHUP_REACH:.3f} um from a substrate tie "
                  f"over {box(layout, piece.bbox())}" for piece in far.each()]
    return figures, violations


# wide-metal spacing

def spacing(layout, cell, rule, layer_name, space, width, run):
    metal = shapes(layout, cell, METALS[layer_name])
    if layer_name == "TopMetal2":
        metal -= shapes(layout, cell, INDUCTOR)
    limit = round(space / layout.dbu)
    label = f"{rule}: {layer_name} wider than {width:g} um over a run above {run:g} um"
    if metal.is_empty():
        return [f"{label}, no {layer_name}"], []

    half = round(width / 2 / layout.dbu)
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return [f"{label}, no wide line"], []

    # The kit's deck counts a run from 1 nm above the figure. Violations come
    # from a check at the limit itself, since a wider search can lengthen
    # the projection of slanted edges.
    least_run = round(run / layout.dbu) + 1
    window = round(SEARCH * space / layout.dbu)
    nearest = pairs(metal, wide, window, least_run)
    violations = [f"{rule} violation: space {um(layout, distance):.3f} um under "
                  f"{space:.3f} um in {box(layout, bbox)}"
                  for bbox, distance in pairs(metal, wide, limit, least_run)]
    status = "violated" if violations else "held"
    if not nearest:
        return [f"{label}, none closer than {um(layout, window):.3f} um, "
                f"limit {space:.3f} um, {status}"], violations
    bbox, least = min(nearest, key=lambda item: item[1])
    return [f"{label}, smallest space {um(layout, least):.3f} um in {box(layout, bbox)}, "
            f"limit {space:.3f} um, {status}"], violations


def pairs(metal, wide, distance, least_run):
    """Edge pairs closer than distance, one for each place."""
    found = {}
    for pair in metal.separation_check(wide, distance, min_projection=least_run).each():
        bbox = pair.bbox()
        key = (bbox.left, bbox.bottom, bbox.right, bbox.top)
        found[key] = min(found.get(key, pair.distance()), pair.distance())
    return [(db.Box(*key), value) for key, value in sorted(found.items())]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("--cell", help="default: the only top cell")
    args = parser.parse_args(argv)

    try:
        layout, cell = load(args.gds, args.cell)
        if all(shapes(layout, cell, layer).is_empty() for layer in METALS.values()):
            raise InputError(f"{cell.name}: no metal on any of {', '.join(METALS)}")
        figures, violations = latchup(layout, cell)
        for rule in SPACING:
            more_figures, more_violations = spacing(layout, cell, *rule)
            figures += more_figures
            violations += more_violations
    except InputError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2

    print(f"{cell.name} in {args.gds}")
    for line in figures + violations:
        print(line)
    print(f"rules: {len(violations)} violation{'' if len(violations) == 1 else 's'}")
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())

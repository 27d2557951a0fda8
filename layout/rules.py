# usage: $PYTHON_EXE layout/rules.py GDS TOPCELL

import math
import os
import sys

import klayout.db as db

# layer numbers of the kit's layer table (sg13g2.lyp), drawing purpose
ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

# LU.b
TIE_DISTANCE_UM = 20.0

# wide-line spacing: rule, layer, line wider than, parallel run above, least space (um)
WIDE_SPACING = [
    ("M1.e", METAL1, 0.3, 1.0, 0.22),
    ("M1.f", METAL1, 10.0, 10.0, 0.6),
    ("M2.e", METAL2, 0.39, 1.0, 0.24),
    ("M2.f", METAL2, 10.0, 10.0, 0.6),
    ("M3.e", METAL3, 0.39, 1.0, 0.24),
    ("M3.f", METAL3, 10.0, 10.0, 0.6),
    ("M4.e", METAL4, 0.39, 1.0, 0.24),
    ("M4.f", METAL4, 10.0, 10.0, 0.6),
    ("M5.e", METAL5, 0.39, 1.0, 0.24),
    ("M5.f", METAL5, 10.0, 10.0, 0.6),
    ("TM2.bR", TOPMETAL2, 5.0, 50.0, 5.0),
]

# the disk around a tie is a 512-gon, whose inscribed error at 20 um is below 1 nm
DISK_POINTS = 512


class Unmeasurable(Exception):
    pass


def load(path, top_name):
    if not os.path.isfile(path):
        raise Unmeasurable(f"no such file: {path}")
    if os.path.getsize(path) == 0:
        raise Unmeasurable(f"empty file: {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise Unmeasurable(f"cannot read {path}: {error}")
    if layout.cells() == 0:
        raise Unmeasurable(f"no cells in {path}")
    if not layout.has_cell(top_name):
        raise Unmeasurable(f"no cell {top_name} in {path}")
    top = layout.cell(top_name)
    shapes = 0
    for layer_index in layout.layer_indexes():
        shapes += db.Region(top.begin_shapes_rec(layer_index)).count()
    if shapes == 0:
        raise Unmeasurable(f"cell {top_name} in {path} holds no shapes")
    return layout, top


def region(layout, top, layer):
    index = layout.find_layer(layer[0], layer[1])
    if index is None:
        return db.Region()
    result = db.Region(top.begin_shapes_rec(index))
    result.merge()
    return result


def disk(radius_dbu):
    points = []
    for k in range(DISK_POINTS):
        angle = 2 * math.pi * k / DISK_POINTS
        points.append(db.Point(round(radius_dbu * math.cos(angle)), round(radius_dbu * math.sin(angle))))
    return db.SimplePolygon(points)


def convex_pieces(ties):
    # Minkowski sums of convex pieces are much faster than of the ring-shaped ties themselves
    return [db.Polygon(piece) for tie in ties.each() for piece in tie.decompose_convex()]


def uncovered(nplus, pieces, radius_dbu):
    circle = disk(radius_dbu)
    reach = db.Region()
    for piece in pieces:
        reach.insert(piece.minkowski_sum(circle, False))
    reach.merge()
    return nplus - reach


def substrate_ties(layout, top):
    # P+ outside the wells, and only where a contact under Metal1 connects it
    well = region(layout, top, NWELL) + region(layout, top, PWELL_BLOCK)
    pplus = region(layout, top, ACTIV) & region(layout, top, PSD)
    ptap = pplus - well
    contacts = region(layout, top, CONT) & region(layout, top, METAL1)
    return ptap.interacting(contacts & ptap)


def nplus_outside_wells(layout, top):
    well = region(layout, top, NWELL) + region(layout, top, PWELL_BLOCK)
    nplus = region(layout, top, ACTIV) - region(layout, top, PSD) - region(layout, top, NSD_BLOCK)
    return nplus - well


def measure_latchup(layout, top):
    dbu = layout.dbu
    nplus = nplus_outside_wells(layout, top)
    ties = substrate_ties(layout, top)
    figures = {"lub_nplus_areas": nplus.count(), "lub_ties": ties.count()}
    if nplus.is_empty():
        figures["lub_violations"] = 0
        return figures
    if ties.is_empty():
        figures["lub_violations"] = nplus.count()
        return figures

    pieces = convex_pieces(ties)
    limit = round(TIE_DISTANCE_UM / dbu)
    far = uncovered(nplus, pieces, limit)
    figures["lub_violations"] = nplus.interacting(far).count() if not far.is_empty() else 0

    # worst distance: smallest disk that covers every N+ area, to one database unit
    low, high = 0, limit
    while not uncovered(nplus, pieces, high).is_empty():
        low, high = high, 2 * high
    while high - low > 1:
        middle = (low + high) // 2
        if uncovered(nplus, pieces, middle).is_empty():
            high = middle
        else:
            low = middle
    figures["lub_worst_distance_um"] = high * dbu
    figures["lub_worst_margin_um"] = TIE_DISTANCE_UM - high * dbu
    return figures


def gaps(metal, wide, space_dbu, run_dbu):
    # unshielded, because the wide part lies inside the metal and would shield every gap
    return metal.separation_check(wide, space_dbu, False, db.Region.Euclidian, None, run_dbu + 1, None, False)


def measure_wide_spacing(layout, top):
    dbu = layout.dbu
    figures = {}
    total = 0
    worst_margin = None
    for rule, layer, width_um, run_um, space_um in WIDE_SPACING:
        key = rule.lower().replace(".", "_")
        metal = region(layout, top, layer)
        half = round(width_um / 2 / dbu)

        # an opening by half the width keeps only what is wider than the width
        wide = metal.sized(-half).sized(half) & metal
        space = round(space_um / dbu)
        run = round(run_um / dbu)

        violations = gaps(metal, wide, space, run)
        markers = violations.polygons()
        markers.merge()
        count = markers.count()
        total += count
        figures[f"{key}_wide_lines"] = wide.count()
        figures[f"{key}_violations"] = count

        # the worst space found within twice the rule
        nearby = gaps(metal, wide, 2 * space, run)
        if nearby.count() > 0:
            worst = min(pair.distance() for pair in nearby.each()) * dbu
            figures[f"{key}_worst_space_um"] = worst
            margin = worst - space_um
            if worst_margin is None or margin < worst_margin:
                worst_margin = margin
    figures["wide_space_violations"] = total
    if worst_margin is not None:
        figures["wide_space_worst_margin_um"] = worst_margin
    return figures


def main(arguments):
    if len(arguments) != 2:
        print("usage: rules.py GDS TOPCELL", file=sys.stderr)
        return 2
    try:
        layout, top = load(arguments[0], arguments[1])
    except Unmeasurable as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    figures = measure_latchup(layout, top)
    figures.update(measure_wide_spacing(layout, top))
    for name, value in figures.items():
        if isinstance(value, float):
            print(f"{name} = {value:.4f}")
        else:
            print(f"{name} = {value}")
    if figures["lub_violations"] > 0 or figures["wide_space_violations"] > 0:
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

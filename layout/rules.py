import argparse
import math
import sys

import klayout.db as db

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
TIE_DISTANCE = 20.0
RESOLUTION = 0.01

# wider than, parallel run above, space
WIDE_LINES = {
    "Metal1": ((8, 0), [(0.3, 1.0, 0.22), (10.0, 10.0, 0.6)]),
    "Metal2": ((10, 0), [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]),
    "Metal3": ((30, 0), [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]),
    "Metal4": ((50, 0), [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]),
    "Metal5": ((67, 0), [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]),
    "TopMetal2": ((134, 0), [(5.0, 50.0, 5.0)]),
}
NEEDED = {"Activ": ACTIV, "pSD": PSD, "Metal1": (8, 0)}


class RuleError(Exception):
    pass


def load(path, name=None):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise RuleError(f"cannot read {path}: {error}") from None
    if name:
        if not layout.has_cell(name):
            raise RuleError(f"{path} has no cell {name}")
        cell = layout.cell(name)
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise RuleError(f"{path} has {len(tops)} top cells, name one with --cell")
        cell = tops[0]
    return layout, cell


def region(layout, cell, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def check_layers(layout, cell):
    for name, spec in NEEDED.items():
        if region(layout, cell, spec).is_empty():
            raise RuleError(f"layer {name} {spec[0]}/{spec[1]} has no shapes")


def circle(radius):
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / 64) / math.cos(math.pi / 64)),
                       round(radius * math.sin(2 * math.pi * k / 64) / math.cos(math.pi / 64))) for k in range(64)]
    return db.Polygon(points)


def tie_distance(layout, cell):
    """Largest distance from any N+ point outside an NWell to the nearest P+ substrate tie, in um, and where."""
    active = region(layout, cell, ACTIV)
    implant = region(layout, cell, PSD)
    well = region(layout, cell, NWELL)
    nplus = active - implant - well
    ties = (active & implant) - well
    if nplus.is_empty():
        return 0.0, None
    if ties.is_empty():
        return math.inf, nplus.bbox().center().to_dtype(layout.dbu)

    def uncovered(distance):
        reach = ties.minkowski_sum(circle(distance / layout.dbu)) if distance > 0 else ties
        return nplus - reach

    low, high = 0.0, 1.0
    while not uncovered(high).is_empty():
        low, high = high, high * 2
        if high > 1e4:
            raise RuleError("N+ lies more than 10 mm from every tie")
    while high - low > RESOLUTION:
        middle = (low + high) / 2
        if uncovered(middle).is_empty():
            high = middle
        else:
            low = middle
    worst = uncovered(low)
    place = worst.bbox().center().to_dtype(layout.dbu) if not worst.is_empty() else None
    return high, place


def wide_spacing(layout, cell):
    """Worst margin of the space beside wide lines over every rule, in um, with its layer, rule and place."""
    worst = (math.inf, None, None, None)
    for name, (spec, rules) in WIDE_LINES.items():
        metal = region(layout, cell, spec)
        if metal.is_empty():
            continue
        for width, run, space in rules:
            half = int(round(width / 2 / layout.dbu)) + 1
            wide = metal.sized(-half).sized(half) & metal
            if wide.is_empty():
                continue
            window = int(round((space + 5.0) / layout.dbu))
            pairs = wide.separation_check(metal, window, shielded=False,
                                          min_projection=int(round(run / layout.dbu)) + 1)
            for pair in pairs.each():
                margin = pair.distance() * layout.dbu - space
                if margin < worst[0]:
                    worst = (margin, name, space, pair.bbox().center().to_dtype(layout.dbu))
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b and the space beside wide lines, measured on a GDS")
    parser.add_argument("gds")
    parser.add_argument("--cell")
    args = parser.parse_args(argv)
    try:
        layout, cell = load(args.gds, args.cell)
        check_layers(layout, cell)
        distance, place = tie_distance(layout, cell)
        margin, layer, space, where = wide_spacing(layout, cell)
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2

    broken = False
    at = f" at ({place.x:.2f}, {place.y:.2f})" if place else ""
    print(f"lu_b_worst_um = {distance:.2f}  (N+ to the nearest substrate tie, limit {TIE_DISTANCE:g} um){at}")
    broken |= distance > TIE_DISTANCE
    if layer is None:
        print("wide_space_margin_um = none  (no wide line has a neighbour within 5 um of its rule)")
    else:
        print(f"wide_space_margin_um = {margin:.3f}  ({layer}, {space:g} um rule, at ({where.x:.2f}, {where.y:.2f}))")
        broken |= margin < 0
    if broken:
        print("rules: FAIL", file=sys.stderr)
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())

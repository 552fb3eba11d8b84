import math
import sys

import klayout.db as db

# RULE BOUNDS (um)
LU_B_DISTANCE = 20.0
WIDE_RULES = [
    # rule, layers, line wider than, parallel run above, space at least
    ("M1.e", ["Metal1"], 0.30, 1.0, 0.22),
    ("M1.f", ["Metal1"], 10.0, 10.0, 0.60),
    ("Mn.e", ["Metal2", "Metal3", "Metal4", "Metal5"], 0.39, 1.0, 0.24),
    ("Mn.f", ["Metal2", "Metal3", "Metal4", "Metal5"], 10.0, 10.0, 0.60),
    ("TM2.bR", ["TopMetal2"], 5.0, 50.0, 5.0),
]
SEARCH_FACTOR = 2.0  # spaces up to twice the bound are reported

# LAYERS (sg13g2.lyp)
LAYERS = {
    "Activ": (1, 0),
    "Cont": (6, 0),
    "nSD.block": (7, 21),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "nBuLay": (32, 0),
    "PWell.block": (46, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}
SHORT_NAMES = {"Metal1": "m1", "Metal2": "m2", "Metal3": "m3", "Metal4": "m4", "Metal5": "m5",
               "TopMetal2": "tm2"}

CIRCLE_POINTS = 256
LIST_LIMIT = 50


class LayoutError(Exception):
    pass


def figure(name, value):
    print(f"{name} = {round(value, 4):g}")


def load(path, top_name):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise LayoutError(f"cannot read {path}: {error}")
    if top_name:
        top = layout.cell(top_name)
        if top is None:
            raise LayoutError(f"no cell {top_name} in {path}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise LayoutError(f"{path} has {len(tops)} top cells, name the one to check")
        top = tops[0]
    unit = layout.dbu
    regions = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        region = db.Region()
        if index is not None:
            region = db.Region(top.begin_shapes_rec(index))
        region.merge()
        regions[name] = region
    return top.name, unit, regions


def place(box, unit):
    center = box.center()
    return f"({center.x * unit:.3f}, {center.y * unit:.3f}) um"


def more(count):
    if count > LIST_LIMIT:
        print(f"... and {count - LIST_LIMIT} more")


def circle(radius):
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                       round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
              for k in range(CIRCLE_POINTS)]
    return db.Polygon(points)


# LU.B
# N+ area: Activ outside pSD and nSD.block. Wells: NWell, and the isolated p-well of the
# isolbox device, a hole of NWell over nBuLay. Substrate tie: Activ under pSD, outside every
# well, touching a Cont. As in the kit's deck, PWell.block is not substrate p-well either.
def check_lu_b(regions, unit):
    wells = regions["NWell"] + (regions["NWell"].holes() & regions["nBuLay"])
    outside = wells + regions["PWell.block"]
    active = regions["Activ"]
    nplus = (active - regions["pSD"] - regions["nSD.block"] - outside).merged()
    ties = ((active & regions["pSD"]) - outside).merged().interacting(regions["Cont"])

    if nplus.is_empty():
        print("LU.b: no N+ area outside a well, nothing to judge")
        return 0, False
    figure("lu_b_ties", ties.count())
    if ties.is_empty():
        print("LU.b: no contacted substrate tie, so every N+ area outside a well is in violation")
        violations = nplus
    else:
        def uncovered(radius):
            return nplus - ties.minkowski_sum(circle(radius))

        # The distance is searched to 1 nm. The circle is inscribed, so it errs towards a
        # violation, by under 2 nm at 20 um.
        bound = round(LU_B_DISTANCE / unit)
        violations = uncovered(bound)
        low, high = 0, bound
        if not violations.is_empty():
            extent = (nplus + ties).bbox()
            low, high = bound, round(math.hypot(extent.width(), extent.height())) + 1
        while high - low > 1:
            middle = (low + high) // 2
            if uncovered(middle).is_empty():
                high = middle
            else:
                low = middle
        figure("lu_b_distance_max_um", high * unit)

    figure("lu_b_violations", violations.count())
    for polygon in list(violations.each())[:LIST_LIMIT]:
        print(f"LU.b violation at {place(polygon.bbox(), unit)}: N+ more than {LU_B_DISTANCE:g} um from a tie")
    more(violations.count())
    return violations.count(), True


# WIDE-METAL SPACING
# An opening by half the width bound keeps the lines strictly wider than it, and the space is
# taken from every line of the layer to those, as in the kit's deck.
def check_wide(rule, layer, width, run, space, regions, unit):
    label = f"{rule} on {layer}"
    metal = regions[layer]
    if metal.is_empty():
        print(f"{label}: no {layer} in the layout, nothing to judge")
        return 0, False

    half = round(width / (2 * unit))
    wide = metal.sized(-half).sized(half)
    prefix = SHORT_NAMES[layer] + "_" + rule.split(".")[1].lower()
    figure(f"{prefix}_wide_lines", wide.count())
    if wide.is_empty():
        print(f"{label}: no line wider than {width:g} um, nothing to judge")
        return 0, False

    projection = round(run / unit) + 1
    violations = metal.separation_check(wide, round(space / unit), min_projection=projection)
    nearby = metal.separation_check(wide, round(SEARCH_FACTOR * space / unit), min_projection=projection)
    if nearby.is_empty():
        print(f"{label}: no space under {SEARCH_FACTOR * space:g} um beside a wide line")
    else:
        figure(f"{prefix}_space_min_um", min(pair.distance() for pair in nearby.each()) * unit)
    figure(f"{prefix}_violations", violations.count())
    for pair in list(violations.each())[:LIST_LIMIT]:
        print(f"{rule} violation at {place(pair.bbox(), unit)}: space {pair.distance() * unit:.4g} um "
              f"on {layer}, at least {space:g} um")
    more(violations.count())
    return violations.count(), True


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: layout_rules.py GDS [TOP_CELL]", file=sys.stderr)
        return 2
    try:
        top, unit, regions = load(argv[1], argv[2] if len(argv) == 3 else None)
    except LayoutError as error:
        print(f"layout_rules: {error}", file=sys.stderr)
        return 2
    print(f"layout_rules: {argv[1]}, cell {top}")

    needed = ["Activ"] + [layer for _, layers, *_ in WIDE_RULES for layer in layers]
    if all(regions[name].is_empty() for name in needed):
        print(f"layout_rules: cell {top} holds none of {', '.join(dict.fromkeys(needed))}",
              file=sys.stderr)
        return 2

    total, judged = check_lu_b(regions, unit)
    for rule, layers, width, run, space in WIDE_RULES:
        for layer in layers:
            count, done = check_wide(rule, layer, width, run, space, regions, unit)
            total += count
            judged = judged or done
    figure("layout_rules_violations", total)
    if not judged:
        print("layout_rules: no rule had anything to judge", file=sys.stderr)
        return 2
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

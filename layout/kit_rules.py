# ----------------------------------------------------------------
# kit_rules.py
# Latch-up reach and wide-line spacing on a GDS
# ----------------------------------------------------------------

import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

# ---------------------------------------------------------------- kit layers
ACTIV = (1, 0)
PSD   = (14, 0)
NWELL = (31, 0)

# ---------------------------------------------------------------- kit rules
LU_B_REACH = 20.0

#  figure        layer      wider  run    space
SPACING = [
    ("m1_wide",    (8, 0),    0.30,  1.0,  0.22),
    ("m1_wide10",  (8, 0),   10.0,  10.0,  0.60),
    ("m2_wide",    (10, 0),   0.39,  1.0,  0.24),
    ("m2_wide10",  (10, 0),  10.0,  10.0,  0.60),
    ("m3_wide",    (30, 0),   0.39,  1.0,  0.24),
    ("m3_wide10",  (30, 0),  10.0,  10.0,  0.60),
    ("m4_wide",    (50, 0),   0.39,  1.0,  0.24),
    ("m4_wide10",  (50, 0),  10.0,  10.0,  0.60),
    ("m5_wide",    (67, 0),   0.39,  1.0,  0.24),
    ("m5_wide10",  (67, 0),  10.0,  10.0,  0.60),
    ("tm2_wide",   (134, 0),  5.0,  50.0,  5.00),
]

# Spaces beyond this many times the rule are not searched, so the figure is
# the smallest space up to that window and a note line says when none is found.
WINDOW = 4

# The tie's reach is grown with an inscribed polygon, which keeps the distance
# found at or above the true one (by at most 0.03 percent).
DISK_POINTS = 128


class LayoutError(Exception):
    pass


def load(path, cell_name):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such file")
    if path.stat().st_size == 0:
        raise LayoutError(f"{path}: empty file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: unreadable GDS ({error})") from error
    cell = layout.cell(cell_name)
    if cell is None:
        raise LayoutError(f"{path}: no cell {cell_name}")
    if cell.dbbox().empty():
        raise LayoutError(f"{path}: cell {cell_name} holds no shapes")
    return layout, cell


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def reach(ties, radius):
    step = 2 * math.pi / DISK_POINTS
    disk = db.Polygon([db.Point(round(radius * math.cos(k * step)), round(radius * math.sin(k * step)))
                       for k in range(DISK_POINTS)])
    return ties.minkowski_sum(disk)


# ---------------------------------------------------------------- LU.b
def latch_up(layout, cell, lines):
    dbu = layout.dbu
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    nwell = region(layout, cell, NWELL)
    nplus = activ - psd - nwell
    ties = (activ & psd) - nwell

    if nplus.is_empty():
        lines.append("# lu_b: no N+ active outside NWell")
        return 0
    if ties.is_empty():
        lines.append("# lu_b: no substrate tie outside NWell")
        return nplus.merged().count()

    # smallest covering radius, bisected in database units
    box = nplus.bbox() + ties.bbox()
    low, high = 0, math.ceil(math.hypot(box.width(), box.height()) / math.cos(math.pi / DISK_POINTS)) + 1
    for _ in range(high.bit_length() + 1):
        if high - low <= 1:
            break
        middle = (low + high) // 2
        if (nplus - reach(ties, middle)).is_empty():
            high = middle
        else:
            low = middle

    lines.append(f"lu_b_distance_um = {high * dbu:.3f}")
    lines.append(f"lu_b_distance_rule_um = {LU_B_REACH:g}")
    return (nplus - reach(ties, round(LU_B_REACH / dbu))).merged().count()


# ---------------------------------------------------------------- wide-line spacing
def spacing(layout, cell, lines, markers):
    dbu = layout.dbu
    for name, layer, wider, run, space in SPACING:
        metal = region(layout, cell, layer)
        half = round(wider / 2 / dbu)
        wide = metal.sized(-half).sized(half)
        if wide.is_empty():
            lines.append(f"# {name}: no line wider than {wider:g} um")
            continue

        # A run above the limit is a projection of at least one unit more. The
        # check runs unshielded because each wide line's own edges in metal
        # would otherwise shield it from a wide neighbour.
        longer = round(run / dbu) + 1
        found = wide.separation_check(metal, round(WINDOW * space / dbu), min_projection=longer, shielded=False)
        if found.is_empty():
            lines.append(f"# {name}: no space under {WINDOW * space:g} um beside a line wider than "
                         f"{wider:g} um over a run above {run:g} um")
            continue
        lines.append(f"{name}_space_um = {min(pair.distance() for pair in found.each()) * dbu:.3f}")
        lines.append(f"{name}_space_rule_um = {space:g}")

        broken = wide.separation_check(metal, round(space / dbu), min_projection=longer, shielded=False)
        markers[layer] = markers.get(layer, db.Region()) + broken.polygons(1)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-line spaces on a GDS.")
    parser.add_argument("gds")
    parser.add_argument("--cell", default="fogtiq_tiq")
    args = parser.parse_args(argv)
    try:
        layout, cell = load(args.gds, args.cell)
    except LayoutError as error:
        print(f"kit_rules: {error}", file=sys.stderr)
        return 1

    lines = []
    markers = {}
    violations = latch_up(layout, cell, lines)
    spacing(layout, cell, lines, markers)
    violations += sum(found.merged().count() for found in markers.values())
    lines.append(f"violations = {violations}")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())

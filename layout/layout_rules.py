#!/usr/bin/env python3
# LU.b and wide-metal spacing on a flattened IHP SG13G2 layout.

import argparse
import math
import sys

import klayout.db as db

# GDS layer and datatype, as in the kit's sg13g2.lyp
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

LATCHUP_DISTANCE_UM = 20.0

# name, layer, space, width and parallel run in um, where width and run are
# thresholds that must be exceeded
SPACING_RULES = [
    ("m1_wide", METAL1, 0.22, 0.3, 1.0),
    ("m1_wide10", METAL1, 0.6, 10.0, 10.0),
]
for number, layer in ((2, METAL2), (3, METAL3), (4, METAL4), (5, METAL5)):
    SPACING_RULES += [
        (f"m{number}_wide", layer, 0.24, 0.39, 1.0),
        (f"m{number}_wide10", layer, 0.6, 10.0, 10.0),
    ]
SPACING_RULES.append(("tm2_wide", TOPMETAL2, 5.0, 5.0, 50.0))

# The least space is searched for up to this multiple of the rule's space.
SEARCH_FACTOR = 2

DISK_POINTS = 360


class LayoutError(Exception):
    pass


def to_dbu(value_um, dbu):
    count = value_um / dbu
    if abs(count - round(count)) > 1e-6:
        raise LayoutError(f"{value_um} um is no whole number of database units ({dbu} um)")
    return int(round(count))


def load(path, top_name):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise LayoutError(f"cannot read {path}: {error}")

    if top_name is not None:
        top = layout.cell(top_name)
        if top is None:
            raise LayoutError(f"{path} has no cell {top_name}")
        return layout, top

    tops = list(layout.top_cells())
    if not tops:
        raise LayoutError(f"{path} has no top cell")
    if len(tops) > 1:
        names = " ".join(sorted(cell.name for cell in tops))
        raise LayoutError(f"{path} has several top cells ({names}), choose one with --top")
    return layout, tops[0]


def flat_region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(top.begin_shapes_rec(index))
    region.merge()
    return region


def disk(radius):
    # Vertices are truncated toward the centre, so the polygon lies inside the
    # circle and a measured distance can only come out long, never short.
    points = []
    for step in range(DISK_POINTS):
        angle = 2 * math.pi * step / DISK_POINTS
        points.append(db.Point(int(radius * math.cos(angle)), int(radius * math.sin(angle))))
    return db.Polygon(points)


def reach(ties, radius):
    if radius == 0:
        return ties.dup()
    return ties.minkowski_sum(disk(radius)).merged()


def latchup(layout, top, figures):
    dbu = layout.dbu
    activ = flat_region(layout, top, ACTIV)
    psd = flat_region(layout, top, PSD)
    nsd_block = flat_region(layout, top, NSD_BLOCK)
    nwell = flat_region(layout, top, NWELL)
    pwell_block = flat_region(layout, top, PWELL_BLOCK)
    digisub = flat_region(layout, top, DIGISUB)

    # p-well and active derivations
    extent = db.Region(top.bbox())
    digisub_gap = digisub - digisub.sized(-1)
    pwell = extent - pwell_block - nwell - digisub_gap
    nactiv = activ - (psd + nsd_block)
    pactiv = activ & psd
    ties = pactiv & pwell
    nplus = nactiv & pwell

    figures["lub_nplus_areas"] = nplus.count()
    figures["lub_ties"] = ties.count()
    if nplus.is_empty():
        figures["lub_violations"] = 0
        return

    if ties.is_empty():
        figures["lub_violations"] = nplus.count()
        return

    limit = to_dbu(LATCHUP_DISTANCE_UM, dbu)
    figures["lub_violations"] = (nplus - reach(ties, limit)).count()

    # worst distance by bisection on whole database units
    low = 0
    high = max(limit, 1)
    span = (nplus + ties).bbox()
    while not (nplus - reach(ties, high)).is_empty():
        if high > 4 * (span.width() + span.height()):
            raise LayoutError("LU.b distance search did not converge")
        high *= 2
    while high - low > 1:
        middle = (low + high) // 2
        if (nplus - reach(ties, middle)).is_empty():
            high = middle
        else:
            low = middle
    figures["lub_worst_distance_um"] = high * dbu


def wide_spacing(layout, top, rule, figures):
    name, layer, space_um, width_um, run_um = rule
    dbu = layout.dbu
    metal = flat_region(layout, top, layer)
    space = to_dbu(space_um, dbu)
    half_width = to_dbu(width_um / 2, dbu)
    run = to_dbu(run_um, dbu)

    # Shrinking by half the width and growing back keeps only the stretches
    # wider than the width, so a line is judged wide only where it is.
    wide = metal.sized(-half_width).sized(half_width)

    # Shielding stays off: a wide edge lies on a metal edge of its own line,
    # and with shielding on that edge hides the neighbour.
    pairs = wide.separation_check(metal, SEARCH_FACTOR * space, False,
                                  db.Metrics.Projection, None, run + 1, None, False)

    least = None
    markers = db.Region()
    for pair in pairs.each():
        distance = pair.distance()
        if least is None or distance < least:
            least = distance
        if distance < space:
            markers.insert(pair.polygon(0))

    figures[f"{name}_space_violations"] = markers.merged().count()
    if least is not None:
        figures[f"{name}_space_min_um"] = least * dbu


def main():
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing on a GDS layout")
    parser.add_argument("gds")
    parser.add_argument("--top", help="cell to check (default: the only top cell)")
    arguments = parser.parse_args()

    figures = {}
    try:
        layout, top = load(arguments.gds, arguments.top)
        read_layers = [ACTIV, PSD, NSD_BLOCK, NWELL, PWELL_BLOCK, DIGISUB] + [rule[1] for rule in SPACING_RULES]
        if all(flat_region(layout, top, layer).is_empty() for layer in read_layers):
            raise LayoutError(f"{top.name} has no shape on any layer these rules read")
        latchup(layout, top, figures)
        for rule in SPACING_RULES:
            wide_spacing(layout, top, rule, figures)
    except LayoutError as error:
        print(f"layout_rules: {error}", file=sys.stderr)
        return 2
    except Exception as error:
        print(f"layout_rules: check stopped: {type(error).__name__}: {error}", file=sys.stderr)
        return 2

    for name, value in figures.items():
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.3f}")

    failed = figures["lub_violations"] > 0 or any(
        value > 0 for name, value in figures.items() if name.endswith("_space_violations"))
    print(f"layout rules: {'FAIL' if failed else 'PASS'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

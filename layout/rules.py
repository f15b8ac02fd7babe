#!/usr/bin/env python3
# ==============================================================================
# rules.py            Latch-up tie reach and wide-metal spacing check
# ==============================================================================

import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

LAYERS = {
    "Activ": (1, 0), "nSD": (7, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
    "Metal5": (67, 0), "TopMetal2": (134, 0),
}

TIE_REACH = 20.0        # um, LU.b

# layer, wider than (um), parallel run above (um), least space (um)
WIDE_SPACING = [
    ("Metal1",    0.30,  1.0,  0.22),
    ("Metal1",   10.0,  10.0,  0.60),
    ("Metal2",    0.39,  1.0,  0.24),
    ("Metal2",   10.0,  10.0,  0.60),
    ("Metal3",    0.39,  1.0,  0.24),
    ("Metal3",   10.0,  10.0,  0.60),
    ("Metal4",    0.39,  1.0,  0.24),
    ("Metal4",   10.0,  10.0,  0.60),
    ("Metal5",    0.39,  1.0,  0.24),
    ("Metal5",   10.0,  10.0,  0.60),
    ("TopMetal2", 5.0,  50.0,  5.00),
]


class LayoutError(Exception):
    pass


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------
def read(path):
    if not Path(path).is_file():
        raise LayoutError("no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"unreadable ({str(error).splitlines()[0]})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{len(tops)} top cells, expected one")
    return layout, tops[0]


def region(layout, top, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def microns(layout, value):
    return int(round(value / layout.dbu))


# ------------------------------------------------------------------------------
# LU.b: every part of N+ outside NWell within reach of a substrate tie
# ------------------------------------------------------------------------------
def tie_reach(layout, top):
    activ, nwell = region(layout, top, "Activ"), region(layout, top, "NWell")
    psd, nsd = region(layout, top, "pSD"), region(layout, top, "nSD")
    n_plus = ((activ & nsd) | (activ - psd)) - nwell
    ties = (activ & psd) - nwell
    if n_plus.is_empty():
        return []

    # The disc is inscribed in the 20 um circle, so the check is never looser
    # than the rule.
    radius = microns(layout, TIE_REACH)
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / 64)), round(radius * math.sin(2 * math.pi * k / 64)))
              for k in range(64)]
    reach = ties.minkowski_sum(db.Polygon(points)).merged() if not ties.is_empty() else db.Region()
    far = (n_plus - reach).merged()
    return [polygon.bbox() for polygon in far.each()]


# ------------------------------------------------------------------------------
# Wide-metal spacing
# ------------------------------------------------------------------------------
def wide_spacing(layout, top, name, wider_than, run_above, space):
    metal = region(layout, top, name)
    if metal.is_empty():
        return []
    half = microns(layout, wider_than) // 2
    wide = (metal.sized(-half).sized(half) & metal).merged()
    if wide.is_empty():
        return []
    pairs = metal.space_check(microns(layout, space), False, db.Metrics.Projection, None,
                              microns(layout, run_above) + 1, None)
    found = []
    for pair in pairs.each():
        if beside(wide, pair.first) or beside(wide, pair.second):
            found.append(pair.bbox())
    return found


def beside(wide, edge):
    """Whether the wide part of the metal reaches this edge."""
    for share in (0.05, 0.5, 0.95):
        x = round(edge.p1.x + share * (edge.p2.x - edge.p1.x))
        y = round(edge.p1.y + share * (edge.p2.y - edge.p1.y))
        if not wide.interacting(db.Region(db.Box(x - 2, y - 2, x + 2, y + 2))).is_empty():
            return True
    return False


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------
def check(path):
    layout, top = read(path)
    failures = []
    far = tie_reach(layout, top)
    if far:
        failures.append(f"LU.b: {len(far)} N+ areas over {TIE_REACH:g} um from a substrate tie, first at {place(layout, far[0])}")
    for name, wider_than, run_above, space in WIDE_SPACING:
        close = wide_spacing(layout, top, name, wider_than, run_above, space)
        if close:
            failures.append(f"{name} space under {space:g} um beside a line wider than {wider_than:g} um "
                            f"over more than {run_above:g} um: {len(close)}, first at {place(layout, close[0])}")
    return top.name, failures


def place(layout, box):
    return f"({box.left * layout.dbu:.3f}, {box.bottom * layout.dbu:.3f})"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check LU.b and the wide-metal spacing rules on GDS files")
    parser.add_argument("gds", nargs="+")
    args = parser.parse_args(argv)
    failed = False
    for path in args.gds:
        try:
            name, failures = check(path)
        except LayoutError as error:
            print(f"{path}: FAIL {error}")
            failed = True
            continue
        if failures:
            failed = True
            print(f"{name}: FAIL")
            for line in failures:
                print(f"  {line}")
        else:
            print(f"{name}: PASS LU.b and wide-metal spacing")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

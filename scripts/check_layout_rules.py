#!/usr/bin/env python3
# Layout rule check

import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

LAYERS = {
    "Activ": (1, 0),
    "nSD.block": (7, 21),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

LATCHUP_REACH_UM = 20.0

# rule, layer, line wider than, parallel run above, space (um)
WIDE_SPACING = [
    ("M1.e", "Metal1", 0.3, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.6),
    *[rule for n in range(2, 6) for rule in (
        (f"M{n}.e", f"Metal{n}", 0.39, 1.0, 0.24),
        (f"M{n}.f", f"Metal{n}", 10.0, 10.0, 0.6),
    )],
    ("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
]

SHOWN = 5


class LayoutError(Exception):
    pass


def read_top_cell(path):
    """The layout of a GDS and the cell named after the file, or else its only top cell."""
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such file")
    if path.stat().st_size == 0:
        raise LayoutError(f"{path}: empty file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: unreadable ({str(error).splitlines()[0]})") from None
    if layout.has_cell(path.stem):
        top = layout.cell(path.stem)
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise LayoutError(f"{path}: no cell {path.stem} and {len(tops)} top cells")
        top = tops[0]
    if top.bbox().empty():
        raise LayoutError(f"{path}: top cell {top.name} has no shapes")
    return layout, top


def shapes(layout, top, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def to_dbu(layout, microns):
    return round(microns / layout.dbu)


def circle(radius, points):
    """A polygon with its corners on a circle, so it never reaches beyond the radius."""
    return db.Polygon([
        db.Point(round(radius * math.cos(2 * math.pi * k / points)), round(radius * math.sin(2 * math.pi * k / points)))
        for k in range(points)
    ])


def latchup_violations(layout, top):
    """Parts of N+ active in the substrate farther than the reach from every substrate tie."""
    # split the active area by implant and well
    substrate = db.Region(top.bbox()) - shapes(layout, top, "NWell") - shapes(layout, top, "PWell.block")
    activ = shapes(layout, top, "Activ")
    select = shapes(layout, top, "pSD")
    nplus = (activ - select - shapes(layout, top, "nSD.block")) & substrate
    ties = activ & select & substrate

    # Grow the ties with a polygon inside the circle, because sized() reaches past the radius on
    # the diagonal. A coarse one finds the candidates quickly, and a fine one only near them.
    radius = to_dbu(layout, LATCHUP_REACH_UM)
    candidates = nplus - ties.minkowski_sum(circle(radius, 16))
    nearby = ties.interacting(candidates.sized(round(1.5 * radius)))

    # Flag every part beyond the reach. The kit's deck flags only N+ areas that no grown tie touches,
    # which passes the far end of a long strip.
    far = candidates - nearby.minkowski_sum(circle(radius, 256))
    return [(polygon.bbox().center().to_dtype(layout.dbu), None) for polygon in far.each()]


def spacing_violations(layout, top, layer, width, run, space):
    """Edge pairs closer than the space where one side is a wide line and the run is long enough."""
    # keep the lines wider than the limit
    metal = shapes(layout, top, layer)
    half = to_dbu(layout, width / 2)
    wide = metal.sized(-half).sized(half)

    # measure only runs longer than the limit
    pairs = metal.separation_check(wide, to_dbu(layout, space), False, db.Metrics.Euclidian, None,
                                   to_dbu(layout, run) + 1, None)
    found = [(pair.bbox().center().to_dtype(layout.dbu), pair.distance() * layout.dbu) for pair in pairs.each()]
    return sorted(found, key=lambda item: (item[1], item[0].x, item[0].y))


def check_cell(path):
    """Violations of each rule in one GDS, by rule name."""
    layout, top = read_top_cell(path)
    results = {"LU.b": latchup_violations(layout, top)}
    for rule, layer, width, run, space in WIDE_SPACING:
        results[rule] = spacing_violations(layout, top, layer, width, run, space)
    return top.name, results


def describe(rule, found):
    line = f"{rule} {len(found)} violation{'' if len(found) == 1 else 's'}"
    if not found:
        return line
    spaces = [space for _, space in found if space is not None]
    if spaces:
        line += f", smallest space {min(spaces):.3f} um"
    places = " ".join(f"({point.x:.3f}, {point.y:.3f})" for point, _ in found[:SHOWN])
    return f"{line} at {places}{' ...' if len(found) > SHOWN else ''}"


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b and wide-line spacing on GDS layouts")
    parser.add_argument("gds", nargs="+")
    args = parser.parse_args(argv)

    violations = 0
    failed = 0
    for path in args.gds:
        print(f"checking {path}", flush=True)
        try:
            name, results = check_cell(path)
        except LayoutError as error:
            print(f"FAILED {error}", flush=True)
            failed += 1
            continue
        for rule, found in results.items():
            print(f"{name}: {describe(rule, found)}", flush=True)
            violations += len(found)

    # summarize every file
    verdict = "PASS" if violations == 0 and failed == 0 else "FAIL"
    print(f"layout rules: {len(args.gds)} file{'' if len(args.gds) == 1 else 's'}, {failed} unreadable, {violations} violation{'' if violations == 1 else 's'}, {verdict}")
    return 0 if verdict == "PASS" else 1


if __name__ == "__main__":
    sys.exit(main())

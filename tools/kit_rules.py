#!/usr/bin/env python3
"""Two SG13G2 layout rules measured on a GDS: LU.b and the wide-metal spacing."""

import argparse
import os
import sys

import klayout.db as db

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

LATCHUP_UM = 20.0

# (layer, rule, line wider than, parallel run above, minimum space), all in um
WIDE_SPACING = [
    ("Metal1", "M1.e", 0.3, 1.0, 0.22),
    ("Metal1", "M1.f", 10.0, 10.0, 0.6),
] + [
    (f"Metal{n}", f"M{n}.e", 0.39, 1.0, 0.24) for n in range(2, 6)
] + [
    (f"Metal{n}", f"M{n}.f", 10.0, 10.0, 0.6) for n in range(2, 6)
] + [
    ("TopMetal2", "TM2.bR", 5.0, 50.0, 5.0),
]


class RuleError(Exception):
    pass


def load(path, cell_name=None):
    if not os.path.isfile(path):
        raise RuleError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"{path}: not a readable layout ({error})")
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise RuleError(f"{path}: no cell {cell_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise RuleError(f"{path}: {len(tops)} top cells, name one")
        cell = tops[0]
    return layout, cell


def region(layout, cell, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    result = db.Region(cell.begin_shapes_rec(index))
    result.merge()
    return result


def um(layout, value):
    return int(round(value / layout.dbu))


# LU.B

def latchup(layout, cell):
    """N+ areas outside every well that lie further than 20 um from a substrate tie."""
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    nwell = region(layout, cell, NWELL)
    nplus = (activ - psd) - nwell
    ties = (activ & psd) - nwell
    # mode 2 cuts the corners of the grown ties, so diagonal reaches err short
    reach = ties.sized(um(layout, LATCHUP_UM), um(layout, LATCHUP_UM), 2)
    return nplus - reach


# WIDE-METAL SPACING

def wide_spacing(layout, cell, layer, wider, run, space):
    """Gaps under space, over a parallel run above run, beside a line wider than wider."""
    metal = region(layout, cell, METALS[layer])
    if metal.is_empty():
        return db.EdgePairs()
    half = um(layout, wider / 2) + 1
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return db.EdgePairs()
    gaps = metal.space_check(um(layout, space), metrics=db.Metrics.Projection,
                             min_projection=um(layout, run) + 1)
    near_wide = wide.sized(1)
    kept = db.EdgePairs()
    for pair in gaps.each():
        if any(not db.Edges([edge]).interacting(near_wide).is_empty()
               for edge in (pair.first, pair.second)):
            kept.insert(pair)
    return kept


def check(path, cell_name=None, out=sys.stdout):
    layout, cell = load(path, cell_name)
    if region(layout, cell, ACTIV).is_empty():
        raise RuleError(f"{path}: no Activ shapes in {cell.name}")
    failures = 0
    lu = latchup(layout, cell)
    count = lu.count()
    print(f"LU.b {count} N+ areas beyond {LATCHUP_UM:g} um of a substrate tie", file=out)
    for polygon in lu.each():
        box = polygon.bbox().to_dtype(layout.dbu)
        print(f"  at {box}", file=out)
    failures += count
    for layer, rule, wider, run, space in WIDE_SPACING:
        pairs = wide_spacing(layout, cell, layer, wider, run, space)
        count = pairs.count()
        print(f"{rule} {count} gaps under {space:g} um beside {layer} wider than {wider:g} um", file=out)
        for pair in pairs.each():
            print(f"  at {pair.bbox().to_dtype(layout.dbu)}", file=out)
        failures += count
    return failures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--cell", help="cell to check (default: the one top cell)")
    args = parser.parse_args(argv)
    try:
        failures = check(args.gds, args.cell)
    except RuleError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(f"kit rules: {failures} violations")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())

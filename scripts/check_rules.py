#!/usr/bin/env python3
"""Measure LU.b and the wide-metal spacing rules of IHP SG13G2 on the flattened top cell of a GDS."""

import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

# layer numbers of the kit's layer table and DRC deck
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}
REQUIRED = {"Activ": ACTIV, "Metal1": METALS["Metal1"]}

GDS_HEADER = b"\x00\x06\x00\x02"

LU_B = 20.0

# name, layer, minimum space, width the line must exceed, run the pair must exceed (um)
SPACING_RULES = [("M1.e", "Metal1", 0.22, 0.3, 1.0), ("M1.f", "Metal1", 0.6, 10.0, 10.0)]
for number in range(2, 6):
    SPACING_RULES += [(f"M{number}.e", f"Metal{number}", 0.24, 0.39, 1.0),
                      (f"M{number}.f", f"Metal{number}", 0.6, 10.0, 10.0)]
SPACING_RULES.append(("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0))

# The disc has its corners on the circle, so it reaches at most 0.4 nm short of 20 um, and
# its corners move by half a database unit onto the grid.
DISC_CORNERS = 512


class InputError(Exception):
    pass


def read_cell(path, cell_name):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such file")
    with path.open("rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise InputError(f"{path}: not a GDS file (it does not start with a GDS header record)")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise InputError(f"{path}: unreadable GDS ({error})") from None

    if cell_name is not None:
        cell = layout.cell(cell_name)
        if cell is None:
            raise InputError(f"{path}: no cell named {cell_name}")
        return layout, cell
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(top.name for top in tops) or "none"
        raise InputError(f"{path}: {len(tops)} top cells ({names}), name one with --cell")
    return layout, tops[0]


def flat_region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def um(value, layout):
    return value * layout.dbu


def counted(number, noun):
    return f"{number} {noun}" if number == 1 else f"{number} {noun}s"


def point_text(x, y, layout):
    return f"({um(x, layout):.3f}, {um(y, layout):.3f})"


def disc(radius):
    corners = [db.Point(round(radius * math.cos(2 * math.pi * k / DISC_CORNERS)),
                        round(radius * math.sin(2 * math.pi * k / DISC_CORNERS)))
               for k in range(DISC_CORNERS)]
    return db.Polygon(corners)


def check_latchup(layout, cell):
    # N+ area, p-well and tie as the kit's deck derives them: N+ is Activ outside pSD and
    # nSD.block (the channel under GatPoly included), the p-well is the cell's extent outside
    # NWell and PWell.block, and a tie is any Activ under pSD in the p-well. The deck asks for
    # no contact on a tie and reads no Substrate marker.
    extent = db.Region(cell.bbox())
    activ = flat_region(layout, cell, ACTIV)
    psd = flat_region(layout, cell, PSD)
    pwell = extent - flat_region(layout, cell, NWELL) - flat_region(layout, cell, PWELL_BLOCK)
    nplus = (activ - psd - flat_region(layout, cell, NSD_BLOCK)) & pwell
    ties = activ & psd & pwell

    # The kit's deck flags an N+ shape only when no part of it comes within 20 um of a tie,
    # and grows the ties by octagons. Here every part of N+ beyond a true 20 um is flagged.
    reach = ties.minkowski_sum(disc(LU_B / layout.dbu)).merged()
    beyond = (nplus - reach).merged()

    messages = []
    for polygon in beyond.each():
        box = polygon.bbox()
        area = polygon.area() * layout.dbu ** 2
        messages.append(f"LU.b at {point_text(box.left, box.bottom, layout)} to "
                        f"{point_text(box.right, box.top, layout)} um: {area:.3f} um2 of N+ area "
                        f"lies farther than {LU_B:g} um from any substrate tie")
    summary = (f"LU.b: checked {counted(nplus.count(), 'N+ area')} outside n-wells against "
               f"{counted(ties.count(), 'substrate tie')}, {counted(len(messages), 'violation')}")
    return messages, summary


def parallel_run(pair):
    first, second = pair.first, pair.second
    length = first.length()
    if length == 0:
        return 0.0
    ux, uy = first.dx() / length, first.dy() / length
    ends = sorted((point.x - first.p1.x) * ux + (point.y - first.p1.y) * uy
                  for point in (second.p1, second.p2))
    return max(0.0, min(length, ends[1]) - max(0.0, ends[0]))


def edge_key(edge):
    return tuple(sorted(((edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y))))


def check_spacing(layout, cell, rule, metals):
    name, layer, space, width, run = rule
    metal = metals[layer]
    candidates = metal - flat_region(layout, cell, IND) if layer == "TopMetal2" else metal

    # wide parts as the kit's deck finds them: what survives shrinking by half the width and
    # growing back, so a line exactly at the width drops out
    half = round(width / 2 / layout.dbu)
    wide = candidates.sized(-half).sized(half)

    # Shielding is off. With it on, as in the kit's deck, the metal edge that lies on a wide
    # line's own edge hides that line, so two wide lines facing each other are never measured.
    pairs = metal.separation_check(wide, round(space / layout.dbu),
                                   min_projection=round(run / layout.dbu) + 1, shielded=False)

    messages = []
    seen = set()
    for pair in pairs.each():
        key = frozenset((edge_key(pair.first), edge_key(pair.second)))
        if key in seen:
            continue
        seen.add(key)
        center = pair.bbox().center()
        messages.append(f"{name} at {point_text(center.x, center.y, layout)} um: {layer} space "
                        f"{um(pair.distance(), layout):.3f} um beside a line wider than {width:g} um, "
                        f"facing over {um(parallel_run(pair), layout):.3f} um "
                        f"(minimum {space:g} um where the run exceeds {run:g} um)")
    summary = (f"{name}: checked {counted(metal.count(), layer + ' shape')}, {wide.count()} of them "
               f"wider than {width:g} um, {counted(len(messages), 'violation')}")
    return messages, summary


def main():
    parser = argparse.ArgumentParser(
        description=__doc__,
        epilog="Exit status 0 means no violation, 1 a violation, 2 an input that could not be read.")
    parser.add_argument("gds", help="GDS file to check")
    parser.add_argument("--cell", help="cell to flatten and check (default: the only top cell)")
    arguments = parser.parse_args()

    try:
        layout, cell = read_cell(arguments.gds, arguments.cell)
        for label, layer in REQUIRED.items():
            if flat_region(layout, cell, layer).is_empty():
                raise InputError(f"{arguments.gds}: cell {cell.name} has no {label} "
                                 f"({layer[0]}/{layer[1]}) shapes")
    except InputError as error:
        print(f"check_rules: error: {error}", file=sys.stderr)
        return 2

    messages, summaries = [], []
    found, summary = check_latchup(layout, cell)
    messages += found
    summaries.append(summary)
    metals = {layer: flat_region(layout, cell, numbers) for layer, numbers in METALS.items()}
    for rule in SPACING_RULES:
        found, summary = check_spacing(layout, cell, rule, metals)
        messages += found
        summaries.append(summary)

    for line in messages + summaries:
        print(line)
    verdict = "FAIL" if messages else "PASS"
    print(f"check_rules: {verdict}, {counted(len(messages), 'violation')} in cell {cell.name} "
          f"of {arguments.gds}")
    return 1 if messages else 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""LU.b and the wide-metal spacing rules of IHP SG13G2, measured on the flat top cell of a GDS."""
import argparse
import math
import os
import sys

try:
    import klayout.db as db
except ImportError:
    print(f"kit_rules: klayout.db cannot be imported by {sys.executable}", file=sys.stderr)
    sys.exit(2)

LAYERS = {
    "Activ": (1, 0),
    "Cont": (6, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "nBuLay": (32, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

TIE_DISTANCE = 20.0
HALO_VERTICES = 128

# name, layer, width above, run above, least space (um)
WIDE_RULES = [("wide_space.Metal1", "Metal1", 0.3, 1.0, 0.22),
              ("wide_space_10um.Metal1", "Metal1", 10.0, 10.0, 0.6)]
for number in range(2, 6):
    WIDE_RULES += [(f"wide_space.Metal{number}", f"Metal{number}", 0.39, 1.0, 0.24),
                   (f"wide_space_10um.Metal{number}", f"Metal{number}", 10.0, 10.0, 0.6)]
WIDE_RULES.append(("wide_space.TopMetal2", "TopMetal2", 5.0, 50.0, 5.0))

PLACES_SHOWN = 3


class LayoutError(Exception):
    pass


def load(path, top_name):
    if not os.path.isfile(path):
        raise LayoutError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"{path}: not a readable layout ({str(error).strip()})")

    if top_name:
        top = layout.cell(top_name)
        if top is None:
            raise LayoutError(f"{path}: no cell named {top_name}")
    else:
        tops = layout.top_cells()
        if not tops:
            raise LayoutError(f"{path}: no top cell")
        if len(tops) > 1:
            names = ", ".join(cell.name for cell in tops)
            raise LayoutError(f"{path}: several top cells ({names}), name one with --top")
        top = tops[0]

    if all(db.Region(top.begin_shapes_rec(index)).is_empty() for index in layout.layer_indexes()):
        raise LayoutError(f"{path}: cell {top.name} holds no shapes")
    return layout, top


def flat(layout, top, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def to_dbu(layout, microns):
    return int(round(microns / layout.dbu))


def disc(radius):
    # vertices are truncated towards the centre, so the polygon lies inside the true circle
    # and the halo errs on the strict side (by less than 8 nm at 20 um)
    points = []
    for step in range(HALO_VERTICES):
        angle = 2 * math.pi * step / HALO_VERTICES
        points.append(db.Point(int(radius * math.cos(angle)), int(radius * math.sin(angle))))
    return db.Polygon(points)


def latchup(layout, top):
    activ = flat(layout, top, "Activ")
    psd = flat(layout, top, "pSD")
    nwell = flat(layout, top, "NWell")
    n_plus = activ - psd - nwell - flat(layout, top, "nBuLay")
    ties = ((activ & psd) - nwell).overlapping(flat(layout, top, "Cont"))

    if ties.is_empty():
        return n_plus.merged(), "no substrate tie" if not n_plus.is_empty() else ""
    halo = ties.minkowski_sum(disc(to_dbu(layout, TIE_DISTANCE)))
    return (n_plus - halo).merged(), ""


def wide_space(layout, top, layer, width, run, space):
    metal = flat(layout, top, layer)
    half = to_dbu(layout, width / 2)
    wide = metal.sized(-half).sized(half)

    # shielding is off because the wide part lies on its own line's edges, which would
    # otherwise hide every space beside it
    pairs = metal.separation_check(wide, to_dbu(layout, space), metrics=db.Region.Projection,
                                   min_projection=to_dbu(layout, run) + 1, shielded=False)

    # two wide lines give each space twice, once from either side
    return pairs.polygons().merged()


def report(layout, name, markers, note=""):
    polygons = list(markers.each())
    line = f"{name} {len(polygons)} violation{'' if len(polygons) == 1 else 's'}"
    if note:
        line += f" ({note})"
    if polygons:
        places = [str(polygon.bbox().to_dtype(layout.dbu)) for polygon in polygons[:PLACES_SHOWN]]
        if len(polygons) > PLACES_SHOWN:
            places.append("...")
        line += ": " + " ".join(places)
    print(line)
    return len(polygons)


def main():
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-metal spacing rules on a GDS.")
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell, when the file holds several")
    args = parser.parse_args()

    try:
        layout, top = load(args.gds, args.top)
    except LayoutError as error:
        print(f"kit_rules: {error}", file=sys.stderr)
        return 2

    failed = []
    if report(layout, "LU.b", *latchup(layout, top)):
        failed.append("LU.b")
    for name, layer, width, run, space in WIDE_RULES:
        if report(layout, name, wide_space(layout, top, layer, width, run, space)):
            failed.append(name)

    print("kit rules FAIL: " + ", ".join(failed) if failed else "kit rules PASS")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

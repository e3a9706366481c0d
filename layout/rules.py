#!/usr/bin/env python3
"""Measure LU.b and the wide-metal spacing rules of IHP SG13G2 on the top cell of each GDS given."""

import math
import sys
from pathlib import Path

import klayout.db as db

# GDS layer and datatype, as the kit's DRC deck reads them
LAYERS = {
    "Activ": (1, 0),
    "Cont": (6, 0),
    "nSD_block": (7, 21),
    "pSD": (14, 0),
    "IND": (27, 0),
    "NWell": (31, 0),
    "PWell_block": (46, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# Both rules are measured on a 1 nm grid, whatever the file's database unit.
NM = 0.001

TIE_REACH = 20.0

# rule, layer, width above, run above, space at least (um)
WIDE_SPACING = [
    ("M1.e", "Metal1", 0.3, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.6),
    *[(f"M{n}.e", f"Metal{n}", 0.39, 1.0, 0.24) for n in range(2, 6)],
    *[(f"M{n}.f", f"Metal{n}", 10.0, 10.0, 0.6) for n in range(2, 6)],
    ("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
]


class LayoutError(Exception):
    pass


def nm(value):
    return int(round(value / NM))


def place(box):
    return f"({box.left * NM:.3f}, {box.bottom * NM:.3f})-({box.right * NM:.3f}, {box.top * NM:.3f})"


def read_shapes(path):
    path = Path(path)
    if not path.is_file():
        raise LayoutError("no such file")
    with open(path, "rb") as stream:
        if stream.read(4) != b"\x00\x06\x00\x02":
            raise LayoutError("not a GDS file (no HEADER record)")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"cannot read the GDS: {error}") from None

    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{len(tops)} top cells, the check needs exactly one")

    scale = layout.dbu / NM
    if abs(scale - round(scale)) > 1e-9:
        raise LayoutError(f"database unit {layout.dbu} um is not a whole number of nanometres")
    to_nm = db.ICplxTrans(round(scale))

    shapes = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        region = db.Region() if index is None else db.Region(tops[0].begin_shapes_rec(index))
        shapes[name] = region.transformed(to_nm)

    # A drawn cell without these is more likely a wrong layer map than a clean layout.
    for name in ("Activ", "Metal1"):
        if shapes[name].is_empty():
            raise LayoutError(f"no shapes on {name} ({LAYERS[name][0]}/{LAYERS[name][1]})")
    return shapes


def disc(radius, points=256):
    # Vertices on the circle, so the reach is short of the radius by at most 1.5 nm.
    return db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / points)),
                                round(radius * math.sin(2 * math.pi * k / points)))
                       for k in range(points)])


def latchup_violations(shapes):
    # The kit's p-well is everywhere outside NWell and PWell_block, isolated p-wells included.
    well = shapes["NWell"] + shapes["PWell_block"]
    nplus = shapes["Activ"] - shapes["pSD"] - shapes["nSD_block"] - well
    ties = ((shapes["Activ"] & shapes["pSD"]) - well).interacting(shapes["Cont"])
    reach = ties.minkowski_sum(disc(nm(TIE_REACH))).merged()
    far = nplus - reach
    return [f"LU.b Activ {place(polygon.bbox())}: N+ area beyond {TIE_REACH:g} um of a substrate tie"
            for polygon in sorted(far.each(), key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom))]


def spacing_violations(shapes):
    lines = []
    for rule, layer, width, run, space in WIDE_SPACING:
        metal = shapes[layer]
        candidates = metal
        # The kit leaves inductor turns out of TM2.bR, so a TopMetal2 coil under IND is never the wide line.
        if layer == "TopMetal2":
            candidates = metal - shapes["IND"]
        half = nm(width) // 2
        wide = candidates.sized(-half).sized(half) & candidates
        # Shielding stays off, because the wide line's own edges in metal would hide every neighbour.
        pairs = wide.separation_check(metal, nm(space), metrics=db.Metrics.Projection,
                                      min_projection=nm(run) + 1, shielded=False)

        # Two wide lines facing each other give the same pair twice.
        found = {}
        for pair in pairs.each():
            found.setdefault(place(pair.bbox()), pair.distance() * NM)
        lines += [f"{rule} {layer} {where}: space {distance:.3f} um, needs {space:g} um"
                  for where, distance in sorted(found.items())]
    return lines


def check(path):
    shapes = read_shapes(path)
    return latchup_violations(shapes) + spacing_violations(shapes)


def main(paths):
    if not paths:
        print("usage: rules.py FILE.gds [FILE.gds ...]", file=sys.stderr)
        return 2

    status = 0
    for path in paths:
        try:
            violations = check(path)
        except LayoutError as error:
            print(f"{path}: cannot check, {error}", file=sys.stderr)
            status = 2
            continue
        for line in violations:
            print(f"{path}: {line}")
        print(f"{path}: {len(violations)} violations of LU.b and the wide-metal spacing rules")
        if violations and status == 0:
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

#!/usr/bin/env python3
"""Own layout rules"""

import math
import os
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db as db

LAYER_FILE = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

LAYERS = {
    "activ": "Activ.drawing",
    "psd": "pSD.drawing",
    "nsd_block": "nSD.block",
    "nwell": "NWell.drawing",
    "pwell_block": "PWell.block",
    "metal1": "Metal1.drawing",
    "metal2": "Metal2.drawing",
    "metal3": "Metal3.drawing",
    "metal4": "Metal4.drawing",
    "metal5": "Metal5.drawing",
    "topmetal2": "TopMetal2.drawing",
}

# SG13G2 Layout Rules, section 7.2 (LU.b)
LU_B_UM = 20.0

# SG13G2 Layout Rules, sections 5.16 (M1.e, M1.f), 5.17 (Mn.e, Mn.f) and 5.25 (TM2.bR)
# figure, layer, width above, parallel run above, least space (um)
WIDE_RULES = [("m1_e", "metal1", 0.3, 1.0, 0.22), ("m1_f", "metal1", 10.0, 10.0, 0.6)]
for number in range(2, 6):
    WIDE_RULES.append((f"m{number}_e", f"metal{number}", 0.39, 1.0, 0.24))
    WIDE_RULES.append((f"m{number}_f", f"metal{number}", 10.0, 10.0, 0.6))

# TM2.bR is checked inside inductor areas too, which the rules exempt, because the core has none.
WIDE_RULES.append(("tm2_br", "topmetal2", 5.0, 50.0, 5.0))

# A disc is drawn with its vertices on the circle, four of them on the axes, so a tie grows by
# exactly the distance along the axes and by at most 1 nm less in other directions.
DISC_POINTS = 512


def fail(message):
    print(f"rules: error: {message}", file=sys.stderr)
    sys.exit(2)


def kit_layers():
    """Layer and datatype of each name in LAYERS, from the kit's layer file."""
    path = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), LAYER_FILE)
    if not os.path.isfile(path):
        fail(f"kit layer file not found at {path} (set PDK_ROOT)")
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        fail(f"kit layer file {path} unreadable: {error}")

    # collect name to source, for example Activ.drawing to 1/0
    sources = {}
    for entry in tree.iter("properties"):
        name = entry.findtext("name")
        source = entry.findtext("source")
        if name and source:
            sources[name.strip()] = source.strip()

    layers = {}
    for key, name in LAYERS.items():
        if name not in sources:
            fail(f"layer {name} not found in {path}")
        try:
            layer, datatype = sources[name].split("@")[0].split("/")
            layers[key] = (int(layer), int(datatype))
        except ValueError:
            fail(f"layer {name} has an unreadable source '{sources[name]}' in {path}")
    print(f"rules: layers from {path}")
    return layers


def load(path, top_name, layers):
    """Flattened, merged region of every layer in the named cell."""
    if not os.path.isfile(path):
        fail(f"GDS {path} not found")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        fail(f"GDS {path} unreadable: {error}")
    top = layout.cell(top_name)
    if top is None:
        fail(f"GDS {path} has no cell {top_name}")

    regions = {}
    for key, (layer, datatype) in layers.items():
        index = layout.find_layer(layer, datatype)
        region = db.Region()
        if index is not None:
            region = db.Region(top.begin_shapes_rec(index))
        region.merge()
        regions[key] = region

    # a cell with nothing on any checked layer points at a wrong file or layer map
    if all(region.is_empty() for region in regions.values()):
        fail(f"cell {top_name} has no shapes on any checked layer")
    return regions, layout.dbu


def grown(region, distance):
    """Region grown by a disc of the given radius (database units)."""
    points = []
    for step in range(DISC_POINTS):
        angle = 2 * math.pi * step / DISC_POINTS
        points.append(db.Point(round(distance * math.cos(angle)), round(distance * math.sin(angle))))
    return region.minkowski_sum(db.Polygon(points)).merged()


def lu_b(regions, dbu):
    """LU.b: N+ active outside the n-well within 20 um of a substrate tie."""
    # derive N+ and P+ as the kit's rule deck does
    outside = regions["nwell"] + regions["pwell_block"]
    nplus = regions["activ"] - regions["psd"] - regions["nsd_block"] - outside
    ties = (regions["activ"] & regions["psd"]) - outside
    print(f"lu_b_areas = {nplus.count()}")
    print(f"lu_b_ties = {ties.count()}")

    if nplus.is_empty():
        print("rules: LU.b finds no N+ active outside the n-well")
        print("lu_b_violations = 0")
        return 0
    if ties.is_empty():
        print("rules: LU.b finds no substrate tie, so every N+ area fails")
        print(f"lu_b_violations = {nplus.count()}")
        return nplus.count()

    # Count the areas with any part beyond the limit. The rules ask this of every portion of
    # N+ active, while the kit's deck passes an area that only reaches into the zone.
    limit = round(LU_B_UM / dbu)
    far = nplus - grown(ties, limit)
    violations = nplus.overlapping(far).count()
    print(f"lu_b_violations = {violations}")

    # bisect for the smallest distance that covers every N+ area, to one database unit
    box = (nplus + ties).bbox()
    low, high = 0, math.ceil(math.hypot(box.width(), box.height())) + 2
    while high - low > 1:
        middle = (low + high) // 2
        if (nplus - grown(ties, middle)).is_empty():
            high = middle
        else:
            low = middle
    print(f"lu_b_worst_um = {high * dbu:.3f}")
    return violations


def wide_spacing(metal, width, run, space):
    """Pairs of edges closer than space beside a line wider than width, over a run above run."""
    # open the layer by half the width, which keeps only the parts wider than width
    half = round(width / 2)
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return 0

    # Check the whole layer's space, not the layer against its wide part as the kit's deck does,
    # because there each wide edge shields its own copy and two wide lines are never reported.
    # Space pairs include notches inside one polygon. Projection metrics measure only where
    # the edges face each other, so each pair's edges are cut to their common run.
    pairs = metal.space_check(space, False, db.Metrics.Projection, None, run + 1, None)

    # keep a pair only where one edge runs along a wide part for longer than run
    count = 0
    for pair in pairs.each():
        along = max((db.Edges(edge) & wide).length() for edge in (pair.first, pair.second))
        if along > run:
            count += 1
    return count


def main():
    if len(sys.argv) != 3:
        fail("usage: rules.py GDS TOPCELL")
    path, top_name = sys.argv[1], sys.argv[2]

    layers = kit_layers()
    regions, dbu = load(path, top_name, layers)
    print(f"rules: checking cell {top_name} of {path}")

    # latch-up
    lu_b(regions, dbu)

    # wide-metal spacing
    total = 0
    for figure, layer, width, run, space in WIDE_RULES:
        count = wide_spacing(regions[layer], round(width / dbu), round(run / dbu), round(space / dbu))
        print(f"{figure}_violations = {count}")
        total += count
    print(f"wide_metal_violations = {total}")


if __name__ == "__main__":
    main()

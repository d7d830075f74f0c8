#!/usr/bin/env python3
# ============================================================================
# kit_rules.py : LU.b and wide-metal spacing on a GDS
# ============================================================================
import argparse
import math
import os
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db

LAYER_FILE   = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
LISTED       = 50
TIE_REACH    = 20.0
CIRCLE_SIDES = 64

# rule, layer, width above (um), run above (um), space (um)
# TopMetal2 under IND is checked as well, which the kit's TM2.bR leaves out.
WIDE_RULES = [
    ("M1.e",   "Metal1",     0.30,  1.0, 0.22),
    ("M1.f",   "Metal1",    10.00, 10.0, 0.60),
    ("M2.e",   "Metal2",     0.39,  1.0, 0.24),
    ("M2.f",   "Metal2",    10.00, 10.0, 0.60),
    ("M3.e",   "Metal3",     0.39,  1.0, 0.24),
    ("M3.f",   "Metal3",    10.00, 10.0, 0.60),
    ("M4.e",   "Metal4",     0.39,  1.0, 0.24),
    ("M4.f",   "Metal4",    10.00, 10.0, 0.60),
    ("M5.e",   "Metal5",     0.39,  1.0, 0.24),
    ("M5.f",   "Metal5",    10.00, 10.0, 0.60),
    ("TM2.bR", "TopMetal2",  5.00, 50.0, 5.00),
]

FEOL_LAYERS  = ["Activ.drawing", "pSD.drawing", "nSD.block", "NWell.drawing", "PWell.block", "Cont.drawing"]
METAL_LAYERS = sorted({f"{rule[1]}.drawing" for rule in WIDE_RULES})


class KitRuleError(Exception):
    pass


# ----------------------------------------------------------------------------
# Kit layer map
# ----------------------------------------------------------------------------
def read_layer_map(path):
    """Layer name (as 'Activ.drawing') to (layer, datatype), from the kit's KLayout layer properties."""
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise KitRuleError(f"cannot read the layer map {path}: {error}")
    layers = {}
    for entry in root.iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if not name or not source or "/" not in source:
            continue
        layer, datatype = source.split("@")[0].split("/")
        layers[name.strip()] = (int(layer), int(datatype))
    return layers


def lookup(layers, names, path):
    missing = [name for name in names if name not in layers]
    if missing:
        raise KitRuleError(f"layer(s) {', '.join(missing)} not in the layer map {path}")
    return {name: layers[name] for name in names}


# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------
def load(gds, top_name):
    if not os.path.isfile(gds):
        raise KitRuleError(f"no GDS file {gds}")
    layout = db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as error:
        raise KitRuleError(f"cannot read {gds}: {error}")
    top = layout.cell(top_name)
    if top is None:
        raise KitRuleError(f"no cell {top_name} in {gds}")
    return layout, top


def defines(netlist, top_name):
    try:
        text = Path(netlist).read_text(errors="replace")
    except OSError as error:
        raise KitRuleError(f"cannot read the netlist {netlist}: {error}")
    if not re.search(rf"(?im)^\.subckt\s+{re.escape(top_name)}\s", text):
        raise KitRuleError(f"the netlist {netlist} defines no subcircuit {top_name}")


def flat_region(layout, top, number):
    index = layout.find_layer(*number)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def circle(radius):
    """Polygon inscribed in a circle, so a point it covers is never beyond the radius."""
    points = [db.Point(int(radius * math.cos(2 * math.pi * k / CIRCLE_SIDES)),
                       int(radius * math.sin(2 * math.pi * k / CIRCLE_SIDES))) for k in range(CIRCLE_SIDES)]
    return db.Polygon(points)


# ----------------------------------------------------------------------------
# LU.b
# ----------------------------------------------------------------------------
def latchup(layout, top, numbers):
    def region(name):
        return flat_region(layout, top, numbers[name])

    activ, psd = region("Activ.drawing"), region("pSD.drawing")
    outside_pwell = region("NWell.drawing") + region("PWell.block")

    # N+ and p+ Activ, and the PWell share, as the kit's nactiv, pactiv, nact_fet and ptap
    nactiv = activ - (psd + region("nSD.block"))
    pactiv = activ & psd
    nact_fet = nactiv - outside_pwell
    ptap = pactiv - outside_pwell

    # A p+ tap counts only where a contact under Metal1 ties it to the rail.
    ties = ptap.interacting(region("Cont.drawing") & region("Metal1.drawing"))

    # The kit flags only N+ shapes with no part in reach. Every part must be in reach here, and
    # the reach is Euclidean rather than the kit's stepped octagons.
    reach = ties.minkowski_sum(circle(TIE_REACH / layout.dbu)).merged()
    far = (nact_fet - reach).merged()
    return [("LU.b", box.to_dtype(layout.dbu), f"N+ Activ beyond {TIE_REACH:g} um of a substrate tie")
            for box in (polygon.bbox() for polygon in far.each())]


# ----------------------------------------------------------------------------
# Wide-metal spacing
# ----------------------------------------------------------------------------
def wide_spacing(layout, top, numbers):
    grid = layout.dbu
    found = []
    for rule, name, width, run, space in WIDE_RULES:
        metal = flat_region(layout, top, numbers[f"{name}.drawing"])
        half = round(width / 2 / grid)
        wide = metal.sized(-half).sized(half)

        # Shielding is off because the coincident edges of the metal and its own wide part would
        # hide every space between two wide lines. The kit's deck misses those spaces.
        pairs = metal.separation_check(wide, round(space / grid), False, db.Region.Projection, None,
                                       round(run / grid) + 1, None, False)

        # Each space between two wide lines is found from both sides.
        for polygon in pairs.polygons().merged().each():
            found.append((rule, polygon.bbox().to_dtype(grid), f"{name} space below {space:g} um"))
    return found


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing of a drawn layout")
    parser.add_argument("gds")
    parser.add_argument("top")
    parser.add_argument("--layer-map", help="KLayout layer properties (default: the kit's, under $PDK_ROOT)")
    parser.add_argument("--netlist", help="netlist that must define the top cell, so the GDS measured is the cell simulated")
    options = parser.parse_args(argv)

    try:
        map_path = options.layer_map
        if map_path is None:
            if not os.environ.get("PDK_ROOT"):
                raise KitRuleError("PDK_ROOT is not set and no --layer-map was given")
            map_path = str(Path(os.environ["PDK_ROOT"]) / LAYER_FILE)
        numbers = lookup(read_layer_map(map_path), FEOL_LAYERS + METAL_LAYERS, map_path)
        if options.netlist:
            defines(options.netlist, options.top)
        layout, top = load(options.gds, options.top)
        latchup_found = latchup(layout, top, numbers)
        spacing_found = wide_spacing(layout, top, numbers)
    except KitRuleError as error:
        print(f"kit_rules: error: {error}", file=sys.stderr)
        return 2

    found = latchup_found + spacing_found
    for rule, box, text in found[:LISTED]:
        print(f"{rule:<7} {text} at ({box.left:.3f}, {box.bottom:.3f}; {box.right:.3f}, {box.top:.3f}) um")
    if len(found) > LISTED:
        print(f"(further {len(found) - LISTED} violations not listed)")
    print(f"lu_b_violations = {len(latchup_found)}")
    print(f"wide_space_violations = {len(spacing_found)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

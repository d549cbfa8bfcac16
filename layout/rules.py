"""The project's own measurement of two of the kit's layout rules on a GDS.

    $PYTHON_EXE layout/rules.py build/gds/isle_drive.gds isle_drive [EXTRACTED_NETLIST]

LU.b (latch-up): every part of an N+ area outside a well lies within 20 um of
a substrate tie; printed as lu_b_margin_um = 20 - the largest distance from a
point of such an N+ area to its nearest tie.

Space beside wide lines (M1.e, M1.f, Mn.e, Mn.f, TM2.bR): one margin per layer
and width class, space_LAYER_CLASS_margin_um = the smallest space next to a
line of the class, over a parallel run above the class's run, minus the
space the class needs. A class with no line, or no neighbour near one, gets a
note and no figure.

Prints `name = number` lines (negative is a violation) and plain notes. Exits
2, with no figure, when the GDS is missing or unreadable, has no cell of the
given name or a layer cannot be read; exits 1 when there is N+ outside a well
but no substrate tie at all (a distance without a bound).
"""

import math
import sys
from pathlib import Path

try:
    import klayout.db as db
except ImportError:
    db = None

# GDS layer/datatype of each drawn layer, from the kit's layer map
# (libs.tech/klayout/tech/sg13g2.lyp; the same in drc/rule_decks/layers_def.drc).
LAYERS = {
    "Activ": (1, 0), "nSD.block": (7, 21), "pSD": (14, 0), "NWell": (31, 0),
    "PWell.block": (46, 21), "DigiSub": (60, 0),
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
    "Metal5": (67, 0), "TopMetal2": (134, 0),
}

LU_B = 20.0  # um, LU_b in the deck's sg13g2_tech_default.json
CIRCLE_SIDES = 256  # a tie's reach as an inscribed 256-gon: distances read at most 0.008 % long

# (class, layer, line wider than, parallel run above, space), all in um, from
# the deck's sg13g2_tech_default.json: M1_e, M1_f, Mn_e, Mn_f, TM2_bR.
SPACE_CLASSES = [("metal1_wide", "Metal1", 0.30, 1.0, 0.22), ("metal1_wide10", "Metal1", 10.0, 10.0, 0.60)]
for _metal in ("Metal2", "Metal3", "Metal4", "Metal5"):
    SPACE_CLASSES += [(_metal.lower() + "_wide", _metal, 0.39, 1.0, 0.24),
                      (_metal.lower() + "_wide10", _metal, 10.0, 10.0, 0.60)]
SPACE_CLASSES.append(("topmetal2_wide", "TopMetal2", 5.0, 50.0, 5.0))
SEARCH = 1.0  # um looked beyond each class's space; a wider space gets a note


class InputError(Exception):
    pass


def read_layers(gds, top):
    """The top cell's shapes, flattened and merged, as {layer name: Region}, and the cell's box."""
    if db is None:
        raise InputError("the klayout Python module is not importable (use $PYTHON_EXE)")
    if not Path(gds).is_file():
        raise InputError(f"{gds}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as err:
        raise InputError(f"{gds}: not readable: {err}") from None
    if not layout.has_cell(top):
        raise InputError(f"{gds}: no cell named {top}")
    cell = layout.cell(top)
    regions = {}
    for name, (number, datatype) in LAYERS.items():
        try:
            region = db.Region(cell.begin_shapes_rec(layout.layer(number, datatype)))
            regions[name] = region.merged()
        except RuntimeError as err:
            raise InputError(f"{gds}: layer {name} ({number}/{datatype}) not readable: {err}") from None
    return regions, cell.bbox(), layout.dbu


def lu_b_areas(layers, chip):
    """N+ area outside a well and substrate ties, formed as the kit's deck forms them.

    From libs.tech/klayout/tech/drc/ihp-sg13g2.drc (common derivations) and
    rule_decks/feol/7_2_latchup.drc:
      pwell    = CHIP (the layout's extent) not PWell.block not NWell, less a
                 1 nm (1 dbu) rim along the DigiSub edge (digisub_gap)
      nactiv   = Activ not (pSD or nSD.block);  pactiv = Activ and pSD
      nact_fet = nactiv and pwell  (the N+ area of LU.b)
      ptap     = pactiv and pwell  (the substrate tie)
    nBuLay and ThickGateOx take no part there. The deck flags an N+ area that
    no tie sized by 20 um (in 0.5 um octagon steps) touches at all; this
    measures every point of the area, so a partly covered area counts too.
    """
    digisub = layers["DigiSub"]
    pwell = db.Region(chip) - layers["PWell.block"] - layers["NWell"] - (digisub - digisub.sized(-1))
    nactiv = layers["Activ"] - (layers["pSD"] + layers["nSD.block"])
    pactiv = layers["Activ"] & layers["pSD"]
    return nactiv & pwell, pactiv & pwell


def reach(ties, radius):
    """Every point within radius (dbu) of a tie: the ties grown by an inscribed 256-gon."""
    circle = db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_SIDES)),
                                  round(radius * math.sin(2 * math.pi * k / CIRCLE_SIDES)))
                         for k in range(CIRCLE_SIDES)])
    return ties.minkowski_sum(circle)


def farthest_from_ties(nplus, ties, start):
    """Largest distance (dbu, to 1 dbu) from a point of nplus to the nearest tie, and where it is.

    The ties' reach, from start, doubles until it covers all of nplus, then is
    bisected: the N+ left outside it is empty at hi and not at lo, and the part
    left at lo is all that can be farther. Only ties near that part count.
    """
    lo, hi, far, radius = 0, None, nplus, start
    while hi is None or hi - lo > 1:
        rest = far - reach(ties.interacting(far.sized(radius)), radius)
        if rest.is_empty():
            hi = radius
        else:
            lo, far = radius, rest
        radius = 2 * radius if hi is None else (lo + hi) // 2
    return hi, far.bbox().center()


def smallest_space(metal, width, run, limit):
    """Smallest space (dbu) below limit next to a line wider than width, over a parallel run above run.

    None for no such line, math.inf for no neighbour closer than limit. The
    lines' wide parts are the metal opened by half the width; their drawn
    edges are the class's edges. All spaces of the layer (between shapes and
    within one, shielded, measured square to the run) are taken, and those
    with an edge on a class edge count. The class edges are cut 1 dbu short
    at each end, so a line that only meets one at a corner is not counted.
    (A separation check of the metal against its own wide part misses
    spaces: their coincident edges shield each other.)
    """
    half = width // 2
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return None, None
    class_edges = db.Edges([e.extended(-1) for e in (wide.edges() & metal.edges()).each() if e.length() > 2])
    pairs = metal.space_check(limit, False, db.Region.Projection, None, run + 1, None)
    edges, space_of = db.Edges(), {}
    edges.merged_semantics = False
    for pair in pairs.each():
        for edge in (pair.first, pair.second):
            edges.insert(edge)
            space_of.setdefault(edge, []).append(pair)
    found = [pair for edge in edges.interacting(class_edges).each() for pair in space_of[edge]]
    if not found:
        return math.inf, None
    worst = min(found, key=lambda pair: pair.distance())
    return worst.distance(), worst.bbox().center()


def extracted_from(netlist, cell):
    """The device count of CELL in a netlist that is CELL's extraction; raises
    InputError for a missing file or the netlist of another cell or a schematic."""
    try:
        text = Path(netlist).read_text()
    except OSError as err:
        raise InputError(f"cannot read the netlist {netlist}: {err}") from err
    body = text.lower().partition(f".subckt {cell.lower()} ")[2].partition(".ends")[0]
    if not body or "extracted" not in text.lower().split(".subckt")[0]:
        raise InputError(f"{netlist} is not an extraction of {cell}")
    return sum(1 for line in body.splitlines() if line.startswith("x"))


def main(argv):
    if len(argv) not in (3, 4):
        print("usage: rules.py GDS TOPCELL [EXTRACTED_NETLIST]", file=sys.stderr)
        return 2
    try:
        layers, chip, dbu = read_layers(argv[1], argv[2])
        if len(argv) == 4:
            # Signed off with the extraction of this same layout: say so.
            count = extracted_from(argv[3], argv[2])
            print(f"netlist: {argv[3]} is the extraction of {argv[2]}, {count} devices")
    except InputError as err:
        print(f"rules.py: {err}", file=sys.stderr)
        return 2

    def um(value):
        return value * dbu

    status = 0
    nplus, ties = lu_b_areas(layers, chip)
    if nplus.is_empty():
        print("lu_b: no N+ area outside a well; LU.b not measured")
    elif ties.is_empty():
        print("lu_b: N+ area outside a well and no substrate tie at all; LU.b fails")
        status = 1
    else:
        distance, where = farthest_from_ties(nplus, ties, round(LU_B / dbu))
        print(f"lu_b_margin_um = {LU_B - um(distance):.3f}")
        print(f"lu_b: farthest N+ {um(distance):.3f} um from a tie, near x {um(where.x):.3f} y {um(where.y):.3f} um")

    for name, layer, width, run, space in SPACE_CLASSES:
        limit = round((space + SEARCH) / dbu)
        found, where = smallest_space(layers[layer], round(width / dbu), round(run / dbu), limit)
        if found is None:
            print(f"space_{name}: no {layer} line wider than {width:g} um; not measured")
        elif found == math.inf:
            print(f"space_{name}: no space below {um(limit):g} um over a run above {run:g} um"
                  f" beside a {layer} line wider than {width:g} um")
        else:
            print(f"space_{name}_margin_um = {um(found - round(space / dbu)):.3f}")
            print(f"space_{name}: {um(found):.3f} um against {space:g} um, near x {um(where.x):.3f} y {um(where.y):.3f} um")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv))

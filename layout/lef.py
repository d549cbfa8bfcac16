"""The isle_drive macro's LEF abstract, written from its GDS.

    python3 layout/lef.py [GDS CELL LEF]   (default build/gds/isle_drive.gds isle_drive build/lef/isle_drive.lef)
"""

import os
import sys

try:
    import klayout.db as db
except ImportError:
    db = None

GDS, CELL, LEF = "build/gds/isle_drive.gds", "isle_drive", "build/lef/isle_drive.lef"

# kit metals: GDS layer number
METALS = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67,
          "TopMetal1": 126, "TopMetal2": 134}
PIN_METALS = ("Metal2", "Metal3")
DRAWING, PIN, TEXT = 0, 2, 25

# port: (DIRECTION, USE), in ip/isle_drive.sp's order
# SIGNAL, not ANALOG, on the analog pins, as on the kit's own analog pad
PORTS = {
    "VDD": ("INOUT", "POWER"), "VSS": ("INOUT", "GROUND"),
    "EN": ("INPUT", "SIGNAL"), "CHOP": ("INPUT", "SIGNAL"),
    "INP": ("INPUT", "SIGNAL"), "FB": ("INPUT", "SIGNAL"), "OUT": ("OUTPUT", "SIGNAL"),
}


class Refused(Exception):
    pass


def um(value, dbu):
    return f"{value * dbu:.3f}"


def where(point, dbu):
    return f"({point.x * dbu:g}, {point.y * dbu:g})"


def rects(region, dbu, indent):
    """RECT (or POLYGON) lines for a region, bottom to top."""
    parts = [part for poly in region.merged().each() for part in poly.decompose_convex(db.Polygon.PO_any)]
    out = []
    for part in sorted(parts, key=lambda part: (part.bbox().bottom, part.bbox().left)):
        if part.is_box():
            b = part.bbox()
            out.append(f"{indent}RECT {um(b.left, dbu)} {um(b.bottom, dbu)} {um(b.right, dbu)} {um(b.top, dbu)} ;")
        else:
            points = " ".join(f"{um(p.x, dbu)} {um(p.y, dbu)}" for p in part.each_point())
            out.append(f"{indent}POLYGON {points} ;")
    return out


def texts(cell, layer):
    """(string, Point) of each text of the cell itself on one layer."""
    return [(shape.text_string, db.Point(shape.text_trans.disp.x, shape.text_trans.disp.y))
            for shape in cell.shapes(layer).each(db.Shapes.STexts)]


def layer_name(info):
    metal = next((m for m, n in METALS.items() if n == info.layer), "layer")
    return f"{metal} ({info.layer}/{info.datatype})"


def pins(layout, cell, core):
    """{port: [(metal, Polygon)]}; every problem raised at once."""
    dbu, problems, found, seen = layout.dbu, [], {}, set()
    for metal in PIN_METALS:
        number = METALS[metal]
        shapes = list(db.Region(cell.shapes(layout.layer(number, PIN))).merged().each())
        drawn = db.Region(cell.begin_shapes_rec(layout.layer(number, DRAWING)))
        names = [set() for _ in shapes]
        for name, point in texts(cell, layout.layer(number, TEXT)):
            under = [i for i, poly in enumerate(shapes) if poly.inside(point)]
            if not under:
                problems.append(f"text {name} at {where(point, dbu)} on {number}/{TEXT} has no pin shape ({number}/{PIN}) under it")
            for i in under:
                names[i].add(name)
        for poly, named in zip(shapes, names):
            b, at = poly.bbox(), where(poly.bbox().center(), dbu)
            if len(named) != 1:
                problems.append(f"pin shape at {at} on {number}/{PIN} has " + (f"texts {' '.join(sorted(named))}" if named else "no text"))
                continue
            name = named.pop()
            seen.add(name)
            if name not in PORTS:
                problems.append(f"pin shape at {at} on {metal} is named {name}, which is no port of {cell.name}")
            elif not (b.left == core.left or b.right == core.right or b.bottom == core.bottom or b.top == core.top):
                problems.append(f"pin {name} at {at} on {metal} is not on the core's edge")
            elif not (db.Region(poly) - drawn).is_empty():
                problems.append(f"pin {name} at {at} on {metal} is not all on drawn {metal} ({number}/{DRAWING})")
            else:
                found.setdefault(name, []).append((metal, poly))
    for name in PORTS:
        if name not in seen:
            elsewhere = [f"{layer_name(layout.get_info(li))} at {where(point, dbu)}" for li in layout.layer_indexes()
                         for text, point in texts(cell, li) if text == name]
            problems.append(f"port {name} has no pin shape with its text on Metal2 (10/2, 10/25) or Metal3 (30/2, 30/25)"
                            + (f"; it is labelled on {', '.join(elsewhere)}" if elsewhere else ""))
    if problems:
        raise Refused(problems)
    return found


def lef(gds, name):
    """The LEF text of cell name in gds."""
    if db is None:
        raise Refused(["the klayout Python module is missing"])
    if not os.path.isfile(gds):
        raise Refused([f"{gds} is missing"])
    layout = db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as err:
        raise Refused([f"{gds} cannot be read: {err}"])
    cell = layout.cell(name)
    if cell is None:
        raise Refused([f"{gds} has no cell {name}"])
    dbu = layout.dbu

    # core: all drawn layers, texts aside
    core = db.Box()
    for li in layout.layer_indexes():
        core += db.Region(cell.begin_shapes_rec(li)).bbox()
    if core.empty():
        raise Refused([f"cell {name} in {gds} draws nothing"])
    found = pins(layout, cell, core)
    drawn = [m for m, n in METALS.items() if not db.Region(cell.begin_shapes_rec(layout.layer(n, DRAWING))).is_empty()]
    free = [m for m in METALS if m not in drawn]

    # shapes in the GDS's own coordinates; ORIGIN brings the core's corner to 0 0
    lines = [f"# {name}: abstract of {os.path.basename(gds)}, written by layout/lef.py",
             f"# drawn metal {' '.join(drawn)}: under OBS but for the pins",
             f"# free over the core: {' '.join(free) or 'none'}",
             "VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {name}", "  CLASS BLOCK ;",
             f"  FOREIGN {name} 0 0 ;",
             f"  ORIGIN {um(-core.left, dbu)} {um(-core.bottom, dbu)} ;",
             f"  SIZE {um(core.width(), dbu)} BY {um(core.height(), dbu)} ;",
             "  SYMMETRY X Y ;"]
    for port, (direction, use) in PORTS.items():
        lines += [f"  PIN {port}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT"]
        for metal in PIN_METALS:
            shapes = db.Region([poly for m, poly in found[port] if m == metal])
            if not shapes.is_empty():
                lines += [f"      LAYER {metal} ;"] + rects(shapes, dbu, "        ")
        lines += ["    END", f"  END {port}"]
    # whole core less the pins: no chip route over the analog nodes
    lines.append("  OBS")
    for metal in drawn:
        cut = db.Region([poly for shapes in found.values() for m, poly in shapes if m == metal])
        lines += [f"    LAYER {metal} ;"] + rects(db.Region(core) - cut, dbu, "      ")
    lines += ["  END", f"END {name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def main(argv):
    if len(argv) not in (1, 4):
        sys.exit("usage: lef.py [GDS CELL LEF]")
    gds, name, out = argv[1:] or (GDS, CELL, LEF)
    try:
        text = lef(gds, name)
    except Refused as refused:
        # no LEF rather than a stale one
        if os.path.exists(out):
            os.remove(out)
        for problem in refused.args[0]:
            print(f"lef.py: {problem}", file=sys.stderr)
        sys.exit(f"lef.py: no LEF written for {name}")
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    with open(out + ".tmp", "w") as f:
        f.write(text)
    os.replace(out + ".tmp", out)
    print(f"lef.py: {out}")


if __name__ == "__main__":
    main(sys.argv)

"""layout/lef.py on small layouts drawn in the test's tmp_path, its LEF read back by KLayout's LEF reader."""

import os
import re
import runpy
import subprocess
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "lef.py"
CELL = "isle_drive"
LAYER = {"Metal1": (8, 0), "Metal1.text": (8, 25), "Metal2": (10, 0), "Metal2.pin": (10, 2),
         "Metal2.text": (10, 25), "Metal3": (30, 0), "Metal3.pin": (30, 2), "Metal3.text": (30, 25),
         "Metal5": (67, 0), "TopMetal1": (126, 0)}

# core x -2..20, y -3..10 (Metal1); pins on all four edges, EN and CHOP on Metal3
CORE = [("Metal1", -2, -3, 20, 10), ("Metal2", 0, 0, 18, 8), ("Metal3", 1, 1, 17, 7),
        ("Metal5", 2, 2, 12, 8), ("TopMetal1", 3, 3, 11, 7)]
PINS = {"VDD": ("Metal2", -2, 6, -1, 7), "VSS": ("Metal2", -2, 0, -1, 1),
        "EN": ("Metal3", 4, -3, 5, -2), "CHOP": ("Metal3", 8, -3, 9, -2),
        "INP": ("Metal2", 5, 9, 6, 10), "FB": ("Metal2", 9, 9, 10, 10), "OUT": ("Metal2", 19, 4, 20, 5)}


def draw(path, pins=PINS, boxes=(), texts=(), metal=True):
    """A GDS of CORE, each pin (drawn metal unless not metal, pin shape, text at its centre), boxes and texts."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(CELL)
    boxes, texts = list(CORE) + list(boxes), list(texts)
    for name, (layer, *xy) in pins.items():
        boxes += ([(layer, *xy)] if metal else []) + [(f"{layer}.pin", *xy)]
        texts.append((f"{layer}.text", name, (xy[0] + xy[2]) / 2, (xy[1] + xy[3]) / 2))
    for layer, *xy in boxes:
        cell.shapes(layout.layer(*LAYER[layer])).insert(db.DBox(*xy))
    for layer, text, x, y in texts:
        cell.shapes(layout.layer(*LAYER[layer])).insert(db.DText(text, x, y))
    layout.write(str(path))


def run(tmp_path, cell=CELL, gds=None, flags=()):
    """layout/lef.py over a stale LEF: (exit code, LEF text or None, output)."""
    out = tmp_path / "out.lef"
    out.write_text("stale\n")
    proc = subprocess.run([sys.executable, *flags, str(SCRIPT), str(gds or tmp_path / "t.gds"), cell, str(out)],
                          capture_output=True, text=True, timeout=120)
    return proc.returncode, out.read_text() if out.exists() else None, proc.stdout + proc.stderr


def read_lef(path):
    """{layer name: merged Region} and {pin: (layer name, label DPoint)} as KLayout's LEF reader draws the macro."""
    options = db.LoadLayoutOptions()
    options.lefdef_config.macro_resolution_mode = 1  # the LEF's shapes, not the FOREIGN cell
    layout = db.Layout()
    layout.read(str(path), options)
    top = layout.top_cell()
    assert top.name == CELL
    regions, labels = {}, {}
    for li in layout.layer_indexes():
        name = layout.get_info(li).name
        regions[name] = db.Region(top.begin_shapes_rec(li)).merged()
        for shape in top.shapes(li).each(db.Shapes.STexts):
            labels[shape.text_string] = (name, shape.text_trans.disp.to_dtype(layout.dbu))
    return regions, labels


def um_box(x1, y1, x2, y2):
    return db.Box(db.DBox(x1, y1, x2, y2).to_itype(0.001))


def test_good_layout(tmp_path):
    draw(tmp_path / "t.gds")
    code, lef, out = run(tmp_path)
    assert code == 0, out
    regions, labels = read_lef(tmp_path / "out.lef")
    # the outline, after ORIGIN, is the layout's bounding box
    assert regions["OUTLINE"].bbox() == um_box(-2, -3, 20, 10)
    assert re.search(rf"FOREIGN {CELL} 0 0 ;", lef)
    for metal in ("Metal2", "Metal3"):
        drawn = db.Region([um_box(*xy) for m, *xy in PINS.values() if m == metal])
        assert (regions[f"{metal}.PIN"] ^ drawn).is_empty(), metal
    for name, (metal, *xy) in PINS.items():
        layer, point = labels[name]
        assert layer == f"{metal}.LABEL" and db.DBox(*xy).contains(point), name
    # each drawn metal: OBS and pins tile the core; none on the others
    for metal in ("Metal1", "Metal2", "Metal3", "Metal5", "TopMetal1"):
        obs, pins = regions[f"{metal}.OBS"], regions.get(f"{metal}.PIN", db.Region())
        assert (obs & pins).is_empty() and ((obs + pins).merged() ^ db.Region(um_box(-2, -3, 20, 10))).is_empty(), metal
    assert "Metal4.OBS" not in regions and "TopMetal2.OBS" not in regions
    assert re.search(r"# free over the core: Metal4 TopMetal2\n", lef)
    # pins in the schematic's order, with direction and use
    ports = re.search(rf"^\.subckt {CELL} (.*)$", (ROOT / "ip" / "isle_drive.sp").read_text(), re.M | re.I)[1].split()
    assert re.findall(r"^  PIN (\w+)$", lef, re.M) == ports
    kinds = dict((name, (d, u)) for name, d, u in re.findall(r"PIN (\w+)\n    DIRECTION (\w+) ;\n    USE (\w+) ;", lef))
    assert kinds == {"VDD": ("INOUT", "POWER"), "VSS": ("INOUT", "GROUND"), "EN": ("INPUT", "SIGNAL"),
                     "CHOP": ("INPUT", "SIGNAL"), "INP": ("INPUT", "SIGNAL"), "FB": ("INPUT", "SIGNAL"),
                     "OUT": ("OUTPUT", "SIGNAL")}


def refused(tmp_path, message, **kwargs):
    code, lef, out = run(tmp_path, **kwargs)
    assert code != 0 and lef is None, out
    assert re.search(message, out), out


def test_pin_off_the_edge_fails(tmp_path):
    draw(tmp_path / "t.gds", pins=dict(PINS, OUT=("Metal2", 18, 4, 19, 5)))
    refused(tmp_path, r"pin OUT .* not on the core's edge")


def test_port_labelled_on_metal1_only_fails(tmp_path):
    pins = {name: xy for name, xy in PINS.items() if name != "CHOP"}
    draw(tmp_path / "t.gds", pins=pins, texts=[("Metal1.text", "CHOP", 8, 5)])
    refused(tmp_path, r"port CHOP has no pin shape.*labelled on Metal1 \(8/25\) at \(8, 5\)")


def test_text_with_no_shape_fails(tmp_path):
    draw(tmp_path / "t.gds", texts=[("Metal2.text", "FB", 14, 5)])
    refused(tmp_path, r"text FB at \(14, 5\) on 10/25 has no pin shape")


def test_pin_with_no_text_fails(tmp_path):
    draw(tmp_path / "t.gds", boxes=[("Metal2", 19, 6, 20, 7), ("Metal2.pin", 19, 6, 20, 7)])
    refused(tmp_path, r"pin shape at \(19.5, 6.5\) on 10/2 has no text")


def test_pin_off_its_metal_fails(tmp_path):
    draw(tmp_path / "t.gds", pins={"EN": PINS["EN"]}, metal=False)
    refused(tmp_path, r"pin EN .* not all on drawn Metal3")


def test_what_cannot_be_read_fails(tmp_path):
    refused(tmp_path, r"none.gds is missing", gds=tmp_path / "none.gds")
    (tmp_path / "bad.gds").write_bytes(bytes(range(256)) * 8)
    refused(tmp_path, r"bad.gds cannot be read", gds=tmp_path / "bad.gds")
    draw(tmp_path / "t.gds")
    refused(tmp_path, r"has no cell other", cell="other")
    # no site-packages, no PYTHONPATH: no klayout
    refused(tmp_path, r"klayout Python module is missing", flags=["-I", "-S"])


def test_layer_numbers_are_the_kits():
    lyp = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    kit = {p.findtext("name"): p.findtext("source") for p in ET.parse(lyp).getroot().iter("properties")}
    script = runpy.run_path(str(SCRIPT))
    for metal, number in script["METALS"].items():
        for purpose, datatype in (("drawing", script["DRAWING"]), ("pin", script["PIN"]), ("text", script["TEXT"])):
            assert kit[f"{metal}.{purpose}"] == f"{number}/{datatype}"
    for name, (number, datatype) in LAYER.items():
        assert kit[name if "." in name else f"{name}.drawing"] == f"{number}/{datatype}"

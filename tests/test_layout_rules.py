"""layout/rules.py on small layouts drawn here, in the test's tmp_path.

LU.b: an N+ area whose far end is 25 um from the only tie gives -5, at 12 um
+8; N+ and P+ inside an NWell are neither N+ outside a well nor a tie. Space
beside wide lines: two wide Metal2 lines 0.2 um apart over a 2 um run give
-0.04, 0.3 um apart +0.06; a narrow line beside a wide one is held to the
wide line's space; Metal1's class, the 10 um class on Metal3 and TopMetal2's
class; a run under 1 um, two narrow lines and narrow lines leaving a wide one
are not counted. Where two violations differ, the worse one is printed,
whichever is drawn first. A missing, garbled or wrong-cell GDS fails with no
figure. The script's layer numbers are the kit's layer map's.

The layouts are drawn and the script is run by an interpreter with the
klayout module: this one, or else $PYTHON_EXE or /opt/eda/bin/python3. If
none has it, the tests fail.
"""

import json
import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ET
from functools import cache
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

SCRIPT = ROOT / "layout" / "rules.py"
CELL = "isle_drive"
FIGURE = re.compile(r"^(\w+) = (\S+)$")
# GDS numbers of the layers drawn here, as in the kit's layer map (checked below).
LAYER = {"Activ": (1, 0), "pSD": (14, 0), "NWell": (31, 0), "Metal1": (8, 0), "Metal2": (10, 0),
         "Metal3": (30, 0), "TopMetal2": (134, 0)}

DRAW = """
import json, sys
import klayout.db as db
spec = json.load(sys.stdin)
layout = db.Layout()
layout.dbu = 0.001
cell = layout.create_cell(spec["cell"])
for number, datatype, x1, y1, x2, y2 in spec["boxes"]:
    cell.shapes(layout.layer(number, datatype)).insert(db.DBox(x1, y1, x2, y2))
layout.write(spec["path"])
"""


@cache
def klayout_python():
    """The first of this interpreter, $PYTHON_EXE and /opt/eda/bin/python3 that imports klayout.db."""
    tried = [sys.executable, os.environ.get("PYTHON_EXE"), "/opt/eda/bin/python3"]
    for exe in filter(None, tried):
        try:
            if subprocess.run([exe, "-c", "import klayout.db"], capture_output=True, timeout=60).returncode == 0:
                return exe
        except OSError:
            pass
    pytest.fail(f"no interpreter with the klayout module among {tried}")


def draw(path, boxes, cell=CELL):
    """Write a GDS of one cell holding boxes given as (layer, x1, y1, x2, y2) in um."""
    spec = {"cell": cell, "path": str(path), "boxes": [[*LAYER[layer], *xy] for layer, *xy in boxes]}
    proc = subprocess.run([klayout_python(), "-c", DRAW], input=json.dumps(spec),
                          capture_output=True, text=True, timeout=60)
    assert proc.returncode == 0, proc.stderr


def rules(gds, cell=CELL, netlist=None):
    """Run layout/rules.py; returns (exit code, {figure: value}, output)."""
    proc = subprocess.run([klayout_python(), str(SCRIPT), str(gds), cell] + ([str(netlist)] if netlist else []),
                          capture_output=True, text=True, timeout=300)
    figures = {}
    for line in proc.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match[1]] = float(match[2])
        else:
            assert " = " not in line, f"not a figure and not a note: {line!r}"
    return proc.returncode, figures, proc.stdout + proc.stderr


def measured(tmp_path, boxes):
    draw(tmp_path / "t.gds", boxes)
    code, figures, out = rules(tmp_path / "t.gds")
    assert code == 0, out
    return figures


def tie(x1, y1, x2, y2):
    return [("Activ", x1, y1, x2, y2), ("pSD", x1, y1, x2, y2)]


TIE = tie(0, 0, 1, 1)


# LU.b: the far end of the N+ area is where the distance is taken.

def test_lu_b_25_um_from_the_tie(tmp_path):
    figures = measured(tmp_path, TIE + [("Activ", 24, 0, 26, 1)])
    assert figures["lu_b_margin_um"] == pytest.approx(-5.0, abs=0.005)


def test_lu_b_12_um_from_the_tie(tmp_path):
    figures = measured(tmp_path, TIE + [("Activ", 11, 0, 13, 1)])
    assert figures["lu_b_margin_um"] == pytest.approx(8.0, abs=0.005)


def test_lu_b_diagonal_is_euclidean(tmp_path):
    figures = measured(tmp_path, TIE + [("Activ", 13, 16, 15, 17)])
    assert figures["lu_b_margin_um"] == pytest.approx(20.0 - (14**2 + 16**2) ** 0.5, abs=0.005)


def test_lu_b_nplus_in_nwell_is_not_counted(tmp_path):
    boxes = TIE + [("Activ", 11, 0, 13, 1), ("Activ", 24, 0, 26, 1), ("NWell", 23, -2, 27, 3)]
    assert measured(tmp_path, boxes)["lu_b_margin_um"] == pytest.approx(8.0, abs=0.005)


def test_lu_b_p_plus_in_nwell_is_no_tie(tmp_path):
    draw(tmp_path / "t.gds", tie(0, 0, 1, 1) + [("NWell", -1, -1, 2, 2), ("Activ", 11, 0, 13, 1)])
    code, figures, out = rules(tmp_path / "t.gds")
    assert code == 1 and "lu_b_margin_um" not in figures and "no substrate tie" in out


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("sides", [(25, 23), (23, 25)])
def test_lu_b_worst_of_two(tmp_path, sides, reverse):
    right, left = sides  # distances of the N+ areas' far ends, right and left of the tie
    boxes = TIE + [("Activ", 1 + right - 2, 0, 1 + right, 1), ("Activ", -left, 0, -left + 2, 1)]
    figures = measured(tmp_path, boxes[::-1] if reverse else boxes)
    assert figures["lu_b_margin_um"] == pytest.approx(-5.0, abs=0.005)


# Space beside wide lines: lines side by side, x1 to x2, over y 0 to run.

def lines(layer, spans, run=2.0):
    return [(layer, x1, 0, x2, run) for x1, x2 in spans]


@pytest.mark.parametrize("gap, margin", [(0.2, -0.04), (0.3, 0.06)])
def test_two_wide_metal2_lines(tmp_path, gap, margin):
    figures = measured(tmp_path, lines("Metal2", [(0, 1), (1 + gap, 2 + gap)]))
    assert figures == {"space_metal2_wide_margin_um": pytest.approx(margin, abs=1e-9)}


def test_narrow_line_beside_a_wide_one_takes_the_wide_rule(tmp_path):
    figures = measured(tmp_path, lines("Metal2", [(0, 1), (1.2, 1.4)]))
    assert figures["space_metal2_wide_margin_um"] == pytest.approx(-0.04, abs=1e-9)


def test_narrow_lines_are_not_counted(tmp_path):
    # 0.2 and 0.39 um lines 0.2 um apart (0.39 um is not wider than 0.39 um),
    # and a wide line with no neighbour.
    draw(tmp_path / "t.gds", lines("Metal2", [(0, 0.2), (0.4, 0.79), (5, 6)]))
    code, figures, out = rules(tmp_path / "t.gds")
    assert code == 0 and "space_metal2_wide_margin_um" not in figures
    assert "space_metal2_wide: no space below" in out


def test_narrow_lines_leaving_a_wide_one_are_not_counted(tmp_path):
    # Two 0.2 um stubs 0.2 um apart on a 1 um line: a narrow space, not beside the wide line.
    boxes = [("Metal2", 0, 0, 6, 1), ("Metal2", 2, 1, 2.2, 4), ("Metal2", 2.4, 1, 2.6, 4)]
    draw(tmp_path / "t.gds", boxes)
    code, figures, out = rules(tmp_path / "t.gds")
    assert code == 0 and "space_metal2_wide_margin_um" not in figures


def test_run_under_1_um_is_not_counted(tmp_path):
    boxes = [("Metal2", 0, 0, 1, 2), ("Metal2", 1.2, 1.2, 2.2, 3.2)]  # 0.8 um side by side
    draw(tmp_path / "t.gds", boxes)
    code, figures, out = rules(tmp_path / "t.gds")
    assert code == 0 and "space_metal2_wide_margin_um" not in figures


def test_metal3_10_um_class(tmp_path):
    figures = measured(tmp_path, lines("Metal3", [(0, 12), (12.5, 24.5)], run=20))
    assert figures["space_metal3_wide10_margin_um"] == pytest.approx(-0.1, abs=1e-9)
    assert figures["space_metal3_wide_margin_um"] == pytest.approx(0.26, abs=1e-9)


def test_metal1_and_topmetal2_classes(tmp_path):
    boxes = lines("Metal1", [(0, 0.4), (0.6, 1.0)]) + lines("TopMetal2", [(0, 6), (10, 16)], run=60)
    figures = measured(tmp_path, boxes)
    assert figures == {"space_metal1_wide_margin_um": pytest.approx(-0.02, abs=1e-9),
                       "space_topmetal2_wide_margin_um": pytest.approx(-1.0, abs=1e-9)}


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("gaps", [(0.2, 0.22), (0.22, 0.2)])
def test_space_worst_of_two(tmp_path, gaps, reverse):
    a, b = gaps
    spans = [(0, 1), (1 + a, 2 + a), (2 + a + b, 3 + a + b)]
    boxes = lines("Metal2", spans)
    figures = measured(tmp_path, boxes[::-1] if reverse else boxes)
    assert figures["space_metal2_wide_margin_um"] == pytest.approx(-0.04, abs=1e-9)


# Inputs it cannot measure.

def test_missing_file_fails(tmp_path):
    code, figures, _ = rules(tmp_path / "none.gds")
    assert code != 0 and not figures


def test_garbled_file_fails(tmp_path):
    (tmp_path / "t.gds").write_bytes(bytes(range(256)) * 8)
    code, figures, _ = rules(tmp_path / "t.gds")
    assert code != 0 and not figures


def test_wrong_cell_fails(tmp_path):
    draw(tmp_path / "t.gds", TIE + [("Activ", 11, 0, 13, 1)], cell="other")
    code, figures, _ = rules(tmp_path / "t.gds")
    assert code != 0 and not figures


def test_layer_numbers_are_the_kits():
    lyp = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    assert lyp.is_file(), f"the kit's layer map {lyp} is missing"
    kit = {p.findtext("name"): p.findtext("source") for p in ET.parse(lyp).getroot().iter("properties")}
    text = SCRIPT.read_text()
    for name, (number, datatype) in LAYER.items():
        assert kit[f"{name}.drawing"] == f"{number}/{datatype}"
    layers = re.search(r"LAYERS = \{(.*?)\}", text, re.S)[1]
    for name, number, datatype in re.findall(r'"([\w.]+)": \((\d+), (\d+)\)', layers):
        full = name if "." in name else f"{name}.drawing"
        assert kit[full] == f"{number}/{datatype}", name


# The extraction named beside the layout must be this cell's extraction.

def test_the_extraction_of_the_cell_is_accepted(tmp_path):
    draw(tmp_path / "t.gds", TIE + [("Activ", 11, 0, 13, 1)])
    netlist = tmp_path / "t.spice"
    netlist.write_text(f"* {CELL}, extracted by Magic\n.subckt {CELL} A B\nX0 A B B B sg13_lv_nmos w=1u l=1u\n.ends\n")
    code, figures, out = rules(tmp_path / "t.gds", netlist=netlist)
    assert code == 0 and "1 devices" in out and "lu_b_margin_um" in figures


def test_a_schematic_or_another_cells_netlist_fails(tmp_path):
    draw(tmp_path / "t.gds", TIE + [("Activ", 11, 0, 13, 1)])
    schematic = tmp_path / "s.spice"
    schematic.write_text(f".subckt {CELL} A B\nxm1 A B B B sg13_lv_nmos w=1u l=1u\n.ends\n")
    other = tmp_path / "o.spice"
    other.write_text("* other, extracted by Magic\n.subckt other A B\nX0 A B B B sg13_lv_nmos\n.ends\n")
    for netlist in (schematic, other, tmp_path / "none.spice"):
        code, figures, _ = rules(tmp_path / "t.gds", netlist=netlist)
        assert code != 0 and not figures

"""signoff/crossings/isle_drive_crossings.toml holds signoff/isle_drive.toml but for its faults, and adds
the crossing corners, the startup_slow bench and its two rows; make crossings runs every crossing corner."""

import re
import tomllib

from conftest import ROOT

CROSSINGS = ROOT / "signoff" / "crossings" / "isle_drive_crossings.toml"
ADDED_ROWS = {"startup_slow", "startup_slow_release"}


def load(path):
    return tomllib.loads(path.read_text())


def test_crossings_config_mirrors_the_signoff_one():
    main = load(ROOT / "signoff" / "isle_drive.toml")
    crossings = load(CROSSINGS)
    assert main.pop("fault"), "isle_drive.toml has no faults"
    assert "fault" not in crossings
    assert crossings.pop("corner"), "no crossing corners"
    bench = crossings.pop("bench")
    assert [b for b in bench if b["name"] != "startup_slow"] == main.pop("bench")
    assert [b["name"] for b in bench].count("startup_slow") == 1
    spec = crossings.pop("spec")
    assert [s for s in spec if s["name"] not in ADDED_ROWS] == main.pop("spec")
    assert {s["name"] for s in spec} >= ADDED_ROWS
    assert crossings == main


def test_crossed_phase_rows_run_chop_high():
    crossed = {s["name"]: s for s in load(CROSSINGS)["spec"] if "at" in s}
    assert set(crossed) == {"ugf_crossed", "phase_margin_crossed", "settle_rise_crossed", "settle_fall_crossed",
                            "noise_crossed", "function_crossed"}
    assert all(s["at"] == {"chop": [1]} for s in crossed.values())


def test_make_crossings_names_every_crossing_corner():
    makefile = (ROOT / "Makefile").read_text()
    named = re.search(r"(?m)^CROSSING_CORNERS := (\S+)$", makefile)[1].split(",")
    locked = {c["name"] for c in load(ROOT / "signoff" / "isle_drive.limits.toml")["corner"]}
    assert sorted(named) == sorted(c["name"] for c in load(CROSSINGS)["corner"])
    assert not locked & set(named)

"""tools/rc_compare.py on two small reports against tests/cases/datasheet_signoff."""

import json
import shutil
import sys

import pytest

from conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "tools"))
import rc_compare  # noqa: E402
from results import RunError  # noqa: E402

RUNS = CASES / "rc_compare"
SIGNOFF = CASES / "datasheet_signoff"


def edited_rc(tmp_path, edit):
    """A copy of the RC run whose report.json has gone through edit(info)."""
    shutil.copytree(RUNS / "isle_drive_rc", tmp_path / "isle_drive_rc")
    path = tmp_path / "isle_drive_rc" / "report.json"
    info = json.loads(path.read_text())
    edit(info)
    path.write_text(json.dumps(info))
    return path.parent


# ugf loses 0.5 of its 10 MHz margin, idd_off 0.1 of its 0.5 uA.
def test_table():
    text, missing = rc_compare.compare(RUNS / "isle_drive", RUNS / "isle_drive_rc", SIGNOFF)
    lines = text.splitlines()
    assert "| ugf | >= 35 MHz | 45 | 44.5 | -5.0% |  |" in lines
    assert "| idd_off | <= 1 uA | 0.5 | 0.6 | -20.0% | moved |" in lines
    assert "| offset_sigma | none | 1.1 | 1.2 | no limit |  |" in lines
    assert "| model_settling | <= 15 % |  |  | | missing |" in lines
    assert missing == ["model_settling"]


def test_missing_row_fails(capsys):
    with pytest.raises(SystemExit, match="no figure in one of the runs: model_settling"):
        rc_compare.main([str(RUNS / "isle_drive"), str(RUNS / "isle_drive_rc")], SIGNOFF)
    assert "| ugf |" in capsys.readouterr().out


def test_outside_c_only_is_marked(tmp_path):
    shutil.copytree(RUNS / "isle_drive", tmp_path / "isle_drive")
    path = tmp_path / "isle_drive" / "report.json"
    info = json.loads(path.read_text())
    info["figures"]["spec.ugf"] = 34.0
    path.write_text(json.dumps(info))
    text, _ = rc_compare.compare(tmp_path / "isle_drive", RUNS / "isle_drive_rc", SIGNOFF)
    assert "| ugf | >= 35 MHz | 34 | 44.5 | no margin | outside |" in text.splitlines()


def test_undeclared_row_fails(tmp_path):
    rc = edited_rc(tmp_path, lambda info: info["figures"].update({"spec.gain": 1.0}))
    with pytest.raises(RunError, match="spec.gain"):
        rc_compare.compare(RUNS / "isle_drive", rc, SIGNOFF)


def test_other_configuration_fails(tmp_path):
    rc = edited_rc(tmp_path, lambda info: info.update(name="isle_drive_core_rc"))
    with pytest.raises(RunError, match="not of isle_drive_rc"):
        rc_compare.compare(RUNS / "isle_drive", rc, SIGNOFF)


def test_other_layout_fails(tmp_path):
    rc = edited_rc(tmp_path, lambda info: info["inputs"].update({"build/gds/isle_drive.gds": "3" * 64}))
    with pytest.raises(RunError, match="different versions of build/gds/isle_drive.gds"):
        rc_compare.compare(RUNS / "isle_drive", rc, SIGNOFF)


@pytest.mark.parametrize("inputs", [None, {}, {"ip/isle_drive.sp": "4" * 64}])
def test_unknown_inputs_fail(tmp_path, inputs):
    def edit(info):
        if inputs is None:
            del info["inputs"]
        else:
            info["inputs"] = inputs

    rc = edited_rc(tmp_path, edit)
    with pytest.raises(RunError, match="no inputs|no file in common"):
        rc_compare.compare(RUNS / "isle_drive", rc, SIGNOFF)

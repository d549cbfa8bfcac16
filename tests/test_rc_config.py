"""signoff/rc/*.toml hold their C-only configuration but for parasitics = "rc", the faults and patience."""

import tomllib

import pytest

from conftest import ROOT

PAIRS = [("isle_drive", "isle_drive_rc"), ("isle_drive_core", "isle_drive_core_rc")]


def load(path):
    return tomllib.loads(path.read_text())


@pytest.mark.parametrize("c_name, rc_name", PAIRS)
def test_rc_config_mirrors_c_only(c_name, rc_name):
    c_only = load(ROOT / "signoff" / f"{c_name}.toml")
    rc = load(ROOT / "signoff" / "rc" / f"{rc_name}.toml")
    assert c_only["library"].pop("parasitics") == "c"
    assert rc["library"].pop("parasitics") == "rc"
    assert c_only.pop("fault"), f"{c_name}.toml has no faults"
    assert "fault" not in rc
    rc.pop("patience", None)  # the RC netlist's longer runs
    assert rc == c_only


def test_every_rc_config_is_paired():
    found = {path.stem for path in (ROOT / "signoff" / "rc").glob("*.toml")}
    assert found == {rc_name for _, rc_name in PAIRS}

"""Shared helpers: run an ngspice deck from tests/cases in the test's tmp_path, read a deck's .param values.

A missing ngspice, a non-zero exit or an error line in its output fails the
test; it is never skipped.
"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

_FAILED = re.compile(r"^\s*Error\b|aborted|no simulations run", re.MULTILINE)


def run_ngspice(deck, cwd):
    """Run `ngspice -b deck` in cwd (where the deck writes its raw files); return its output."""
    exe = shutil.which("ngspice")
    if exe is None:
        pytest.fail("ngspice is not on PATH")
    env = dict(os.environ, OMP_NUM_THREADS="1")
    proc = subprocess.run(
        [exe, "-b", str(deck)], cwd=cwd, env=env, capture_output=True, text=True, timeout=120
    )
    log = proc.stdout + proc.stderr
    Path(cwd, Path(deck).stem + ".log").write_text(log)
    if proc.returncode != 0 or _FAILED.search(log):
        pytest.fail(f"ngspice -b {deck} exited {proc.returncode}:\n{log}")
    return log


def deck_params(deck):
    """The .param values of a deck as {name: float}; every value must be a plain number."""
    params = {}
    for line in Path(deck).read_text().splitlines():
        if not line.lower().startswith(".param"):
            continue
        for item in line.split()[1:]:
            name, sep, value = item.partition("=")
            try:
                params[name.lower()] = float(value)
            except ValueError:
                pytest.fail(f"{deck}: .param {item!r} is not name=number")
            if not sep:
                pytest.fail(f"{deck}: .param {item!r} is not name=number")
    if not params:
        pytest.fail(f"{deck}: no .param values")
    return params


@pytest.fixture
def ngspice(tmp_path):
    """Run a deck of tests/cases by file name in tmp_path; returns (tmp_path, output)."""

    def run(name):
        return tmp_path, run_ngspice(CASES / name, tmp_path)

    return run

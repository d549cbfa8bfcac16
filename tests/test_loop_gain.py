"""Loop gain by double injection, against the analytic loop gain of ideal-element loops.

Two decks (a two-pole and a single-pole loop of controlled sources, R and C,
with an output resistance equal to the load resistance at the break, so that
Zs/Zl is 1 at dc and grows above the load pole) are simulated through the
probe vm1/vinj/vm2/iinj in two ac runs. return_ratio must give T(f) as
computed here from the deck's own .param values (within 1e-6), crossing must
give its unity-gain frequency within 1 % and its phase margin within 0.5
degree, and the voltage-injection ratio alone must be more than 20 % from 1
in magnitude at that frequency, so the test depends on the current-injection
run. crossing must also raise on a loop gain that never falls to 1, one that
starts below 1, one of the wrong sign, and on empty, mismatched, non-finite
or unsorted arrays.
"""

import numpy as np
import pytest

from conftest import CASES, deck_params
from measure import figures, raw


def analytic_t(p, f):
    """T(f) of the deck: stage gains, times the divider ro into rl||cl."""
    s = 2j * np.pi * f
    t = p["gm1"] * p["r1"] / (1 + s * p["r1"] * p["c1"])
    if "gm2" in p:
        t = t * p["gm2"] * p["r2"] / (1 + s * p["r2"] * p["c2"])
    zl = p["rl"] / (1 + s * p["rl"] * p["cl"])
    return t * zl / (p["ro"] + zl)


def analytic_crossing(p):
    """Unity-gain frequency by bisection in log f, and PM from the sum of the pole phases."""
    lo, hi = np.log(1.0), np.log(1e9)
    assert abs(analytic_t(p, np.exp(lo))) > 1 > abs(analytic_t(p, np.exp(hi)))
    for _ in range(200):
        mid = 0.5 * (lo + hi)
        lo, hi = (mid, hi) if abs(analytic_t(p, np.exp(mid))) > 1 else (lo, mid)
    f_c = np.exp(0.5 * (lo + hi))
    poles = [p["r1"] * p["c1"], p["ro"] * p["rl"] / (p["ro"] + p["rl"]) * p["cl"]]
    if "gm2" in p:
        poles.append(p["r2"] * p["c2"])
    lag = sum(np.degrees(np.arctan(2 * np.pi * f_c * tau)) for tau in poles)
    return f_c, 180.0 - lag


def measured(ngspice, deck):
    out, _ = ngspice(deck)
    v = raw.read(out / "loop_v.raw")
    i = raw.read(out / "loop_i.raw")
    assert v.plot == i.plot == "AC Analysis"
    freq = v["frequency"]
    assert np.array_equal(freq, i["frequency"])
    tv = -raw.vec(v, "pa") / raw.vec(v, "pb")
    ti = -raw.vec(i, "i(vm1)") / raw.vec(i, "i(vm2)")
    return freq, tv, figures.return_ratio(tv, ti)


@pytest.mark.parametrize("deck", ["loop_two_pole.sp", "loop_one_pole.sp"])
def test_double_injection_matches_analytic_loop(ngspice, deck):
    p = deck_params(CASES / deck)
    freq, tv, t = measured(ngspice, deck)
    assert np.max(np.abs(t / analytic_t(p, freq) - 1)) < 1e-6

    f_ref, pm_ref = analytic_crossing(p)
    f_c, pm = figures.crossing(freq, t)
    assert f_c == pytest.approx(f_ref, rel=0.01)
    assert pm == pytest.approx(pm_ref, abs=0.5)
    if deck == "loop_one_pole.sp":
        assert pm > 89.0
    else:
        assert 50.0 < pm < 65.0

    # the voltage-injection ratio alone is far from 1 there: Ti is needed
    k = np.argmin(np.abs(np.log(freq / f_ref)))
    assert abs(abs(tv[k]) - 1) > 0.2


def test_crossing_interpolates_single_pole():
    freq = np.logspace(0, 8, 8 * 50 + 1)
    t = 1e4 / (1 + 1j * freq / 100.0)
    f_c, pm = figures.crossing(freq, t)
    f_ref = 100.0 * np.sqrt(1e8 - 1)
    assert f_c == pytest.approx(f_ref, rel=1e-3)
    assert pm == pytest.approx(180.0 - np.degrees(np.arctan(f_ref / 100.0)), abs=0.05)


def test_crossing_raises_when_never_reaching_one():
    freq = np.logspace(0, 4, 41)
    with pytest.raises(figures.MeasureError, match="never falls"):
        figures.crossing(freq, 1e4 / (1 + 1j * freq / 100.0))


def test_crossing_raises_when_starting_below_one():
    freq = np.logspace(0, 4, 41)
    with pytest.raises(figures.MeasureError, match="first point"):
        figures.crossing(freq, 0.5 / (1 + 1j * freq / 100.0))


def test_crossing_raises_on_positive_feedback():
    freq = np.logspace(0, 8, 81)
    with pytest.raises(figures.MeasureError, match="not positive"):
        figures.crossing(freq, -1e4 / (1 + 1j * freq / 100.0))


@pytest.mark.parametrize(
    "freq, t",
    [
        ([], []),
        ([1.0, 10.0, 100.0], [10.0, 1.0]),
        ([1.0, 10.0, 100.0], [10.0, np.nan, 0.1]),
        ([1.0, np.inf, 100.0], [10.0, 1.0, 0.1]),
        ([1.0, 100.0, 10.0], [10.0, 1.0, 0.1]),
    ],
    ids=["empty", "mismatched", "nan", "inf", "unsorted"],
)
def test_crossing_raises_on_bad_arrays(freq, t):
    with pytest.raises(figures.MeasureError):
        figures.crossing(np.array(freq), np.array(t, dtype=complex))

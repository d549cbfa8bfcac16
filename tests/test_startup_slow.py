"""The startup_slow post (measure/__main__.py) on waveforms with known answers:
the end of a 20 us supply ramp, the start time counted from that end, the
start-up branch's share 2 us after it (not 2 us after the ramp's start), the
supply at which the output entered its band, and the refusal of a supply
that does not ramp and stop or of a run too short after the ramp.
"""

import math

import numpy as np
import pytest

from measure import __main__ as posts
from measure import figures, raw

KICK = "i(@n.xdut.xbias.xms.nsg13_lv_nmos[ids])"
BRANCH = "i(@n.xdut.xbias.xmb1.nsg13_lv_pmos[ids])"
RAMP = 20e-6


def run(out, t_stop=23e-6, points=23001):
    """A startup_slow plot: VDD 0 to 1.2 V in 20 us, INP 0.3 V, the given
    output, and a start-up current that falls linearly from 0.3 uA at the
    ramp's end to 0 at 23 us, against a 10 uA beta-multiplier branch."""
    t = np.linspace(0, t_stop, points)
    vectors = {
        "time": t,
        "v(vdd)": np.interp(t, [0, RAMP, t_stop], [0, 1.2, 1.2]),
        "v(inpx)": np.full_like(t, 0.3),
        "v(out)": out(t),
        KICK: np.interp(t, [0, RAMP, 23e-6], [3e-7, 3e-7, 0]),
        BRANCH: np.full_like(t, -1e-5),
    }
    return raw.Raw(vectors, "Transient Analysis", "startup_slow")


def figures_of(monkeypatch, tmp_path, capsys, data):
    monkeypatch.setattr(raw, "read", lambda path: data)
    posts.startup_slow(tmp_path)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    return {name: float(value) for name, value in printed.items()}


def late(t):
    # 10 mV high through the ramp, then tau = 50 ns down to 0.3 V.
    return 0.3 + 0.01 * np.exp(-np.clip(t - RAMP, 0, None) / 50e-9)


def early(t):
    # Up to 0.3 V with tau = 1 us from t = 0: inside +-0.3 mV from 6.91 us.
    return 0.3 * (1 - np.exp(-t / 1e-6))


def test_start_is_counted_from_the_ramps_end(monkeypatch, tmp_path, capsys):
    got = figures_of(monkeypatch, tmp_path, capsys, run(late))
    assert got["ramp_us"] == pytest.approx(20, rel=1e-6)
    # last exit of +-0.3 mV (0.1 % of 0.3 V): 50 ns x ln(10 mV / 0.3 mV)
    assert got["start_ns"] == pytest.approx(50 * math.log(0.01 / 0.0003), rel=2e-2)
    assert got["settled_vdd_v"] == pytest.approx(1.2)


def test_release_is_read_2_us_after_the_ramps_end(monkeypatch, tmp_path, capsys):
    # At 22 us the start-up current is 0.1 uA, 1 % of the branch; at 2 us
    # (2 us after the ramp's start) it would read 3 %.
    got = figures_of(monkeypatch, tmp_path, capsys, run(late))
    assert got["kick_pct"] == pytest.approx(1.0, rel=1e-3)


def test_an_output_settled_on_the_ramp_starts_at_zero(monkeypatch, tmp_path, capsys):
    got = figures_of(monkeypatch, tmp_path, capsys, run(early))
    assert got["start_ns"] == 0
    # VDD at 1 us x ln(1000) = 6.908 us on the 20 us ramp to 1.2 V
    assert got["settled_vdd_v"] == pytest.approx(1.2 * 6.908e-6 / RAMP, rel=2e-3)


def test_a_run_too_short_after_the_ramp_fails(monkeypatch, tmp_path, capsys):
    with pytest.raises(figures.MeasureError):
        figures_of(monkeypatch, tmp_path, capsys, run(late, t_stop=21.5e-6, points=21501))


def test_ramp_end_refuses_a_supply_that_does_not_ramp_and_stop():
    t = np.linspace(0, 23e-6, 2301)
    with pytest.raises(figures.MeasureError):
        posts.ramp_end(t, np.interp(t, [0, RAMP, 23e-6], [1.2, 0, 0]))  # falls
    with pytest.raises(figures.MeasureError):
        posts.ramp_end(t, 1.2 * t / t[-1])  # still rising at the end
    with pytest.raises(figures.MeasureError):
        posts.ramp_end(t, np.interp(t, [0, RAMP, 21e-6, 23e-6], [0, 1.2, 1.1, 1.2]))  # sags after


def test_entered_is_the_first_sample_inside_for_good():
    t = np.linspace(0, 10, 11)
    v = np.array([0, 5, 1, 0.5, 2, 1.05, 0.98, 1.0, 1.0, 1.0, 1.0])
    assert posts.entered(t, v, 0.1) == 5
    assert posts.entered(t, np.ones(11), 0.1) == 0

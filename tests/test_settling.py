"""Settling time: an ngspice RC step response and synthesised edges of known settling time.

The RC deck (tau = 10 ns, 1 V steps with 1 ns linear edges) must settle to
0.1 % in the analytic time for a ramp input into RC, counted from the middle
of the edge: tau*ln((V/band)*(tau/tedge)*(exp(tedge/tau) - 1)) - tedge/2,
within 2 %, on both edges. A numpy waveform whose rising edge settles with
tau = 10 ns and falling edge with tau = 25 ns must give each edge its own
time within 2 %, the two differing by far more than that. A waveform that
enters the band, leaves it and comes back must give the last exit, not the
first entry. settling must return 0.0 for a waveform inside the band, and
raise on an exit in the last 10 % of the window, a window of too few
samples, and a window outside the waveform.
"""

import numpy as np
import pytest

from conftest import CASES, deck_params
from measure import figures, raw


def test_rc_step_settles_in_analytic_time(ngspice):
    p = deck_params(CASES / "settle_rc.sp")
    out, _ = ngspice("settle_rc.sp")
    data = raw.read(out / "settle.raw")
    assert data.plot == "Transient Analysis"
    t, v = data["time"], raw.vec(data, "out")

    tau, tedge, band = p["r"] * p["c"], p["tedge"], 1e-3 * p["vstep"]
    ref = tau * np.log(p["vstep"] / band * tau / tedge * np.expm1(tedge / tau)) - tedge / 2
    rise0 = p["trise"] + tedge / 2
    fall0 = p["tfall"] + tedge / 2
    end = t[-1]
    rise = figures.settling(t, v, rise0, p["tfall"], band)
    fall = figures.settling(t, v, fall0, end, band)
    assert rise == pytest.approx(ref, rel=0.02)
    assert fall == pytest.approx(ref, rel=0.02)
    assert figures.final_value(t, v, p["tfall"]) == pytest.approx(p["vstep"], abs=band / 10)
    assert figures.final_value(t, v, end) == pytest.approx(0.0, abs=band / 10)


def two_edges(tau_rise=10e-9, tau_fall=25e-9, period=1e-6, dt=0.1e-9):
    """A 1 V pulse, up at 0 and down at period/2, settling exponentially with its own tau."""
    t = np.arange(0.0, period + dt / 2, dt)
    half = period / 2
    up = 1 - np.exp(-t / tau_rise)
    top = 1 - np.exp(-half / tau_rise)
    down = top * np.exp(-(t - half) / tau_fall)
    return t, np.where(t < half, up, down), half


def test_rise_and_fall_keep_their_own_times():
    t, v, half = two_edges()
    band = 1e-3
    rise = figures.settling(t, v, 0.0, half, band)
    fall = figures.settling(t, v, half, t[-1], band)
    ref_rise = 10e-9 * np.log(1 / band)
    ref_fall = 25e-9 * np.log(1 / band)
    assert rise == pytest.approx(ref_rise, rel=0.02)
    assert fall == pytest.approx(ref_fall, rel=0.02)
    assert abs(fall / rise - 1) > 0.1


def test_last_exit_not_first_entry():
    # enters the 10 mV band at 10 ns, leaves it from 30 ns to 50 ns, settles at 1 V
    t = np.array([0, 10, 20, 30, 40, 50, 60, 100, 200]) * 1e-9
    v = np.array([0.0, 0.995, 1.0, 1.02, 1.04, 1.0, 1.0, 1.0, 1.0])
    t_fine = np.linspace(0, 200e-9, 2001)
    v_fine = np.interp(t_fine, t, v)
    # |v - 1| falls back through 10 mV on the segment 40 ns -> 50 ns at 47.5 ns
    assert figures.settling(t_fine, v_fine, 0.0, 200e-9, 0.01) == pytest.approx(47.5e-9, rel=1e-9)


def test_inside_band_gives_zero():
    t = np.linspace(0, 1e-6, 101)
    v = 1.0 + 1e-4 * np.sin(t * 1e7)
    assert figures.settling(t, v, 0.0, 1e-6, 1e-3) == 0.0


def test_late_exit_raises():
    t = np.linspace(0, 1e-6, 1001)
    v = np.where(t < 0.95e-6, 0.0, 1.0)
    with pytest.raises(figures.MeasureError, match="last 10 %"):
        figures.settling(t, v, 0.0, 1e-6, 1e-3)


@pytest.mark.parametrize(
    "t0, t1",
    [(-1e-9, 1e-6), (0.0, 2e-6), (0.5e-6, 0.4e-6)],
    ids=["t0-before", "t1-after", "reversed"],
)
def test_window_outside_waveform_raises(t0, t1):
    t, v, _ = two_edges()
    with pytest.raises(figures.MeasureError, match="window"):
        figures.settling(t, v, t0, t1, 1e-3)


def test_too_few_samples_raises():
    t = np.linspace(0, 1e-6, 6)
    v = 1 - np.exp(-t / 1e-7)
    with pytest.raises(figures.MeasureError, match="fewer than"):
        figures.settling(t, v, 0.0, 1e-6, 1e-3)

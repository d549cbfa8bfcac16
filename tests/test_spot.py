"""Spot noise: a density interpolated in log-log between the two neighbouring points.

A density of flicker (1/sqrt(f)) over a white floor, with a 10 kHz corner,
sampled 10 points a decade from 1.5 Hz (so that 100 kHz falls between two
points), must give its exact 100 kHz value within 1 %, and a pure power law
must come out exact. An f0 outside the sweep, a zero or NaN density and
unsorted frequencies raise.
"""

import numpy as np
import pytest

from measure import figures

WHITE = 4e-9  # V/sqrt(Hz)
CORNER = 1e4  # Hz


def density(f):
    return WHITE * np.sqrt(1.0 + CORNER / f)


FREQ = 1.5 * np.logspace(0, 7, 71)


def test_spot_between_points():
    assert not np.any(np.isclose(FREQ, 1e5, rtol=0.05))
    assert figures.spot(FREQ, density(FREQ), 1e5) == pytest.approx(density(1e5), rel=0.01)
    assert figures.spot(FREQ, density(FREQ), 1e2) == pytest.approx(density(1e2), rel=0.01)


def test_spot_on_a_power_law_is_exact():
    flicker = 1e-6 / np.sqrt(FREQ)
    assert figures.spot(FREQ, flicker, 1e5) == pytest.approx(1e-6 / np.sqrt(1e5), rel=1e-12)


def test_spot_at_the_ends():
    d = density(FREQ)
    assert figures.spot(FREQ, d, FREQ[0]) == pytest.approx(d[0], rel=1e-12)
    assert figures.spot(FREQ, d, FREQ[-1]) == pytest.approx(d[-1], rel=1e-12)


@pytest.mark.parametrize("f0", [1.0, 2e7, -1.0, np.nan], ids=["below", "above", "negative", "nan"])
def test_spot_outside_sweep_raises(f0):
    with pytest.raises(figures.MeasureError):
        figures.spot(FREQ, density(FREQ), f0)


def test_spot_bad_data_raises():
    d = density(FREQ)
    for bad in (0.0, -1e-9, np.nan):
        broken = d.copy()
        broken[10] = bad
        with pytest.raises(figures.MeasureError):
            figures.spot(FREQ, broken, 1e5)
    with pytest.raises(figures.MeasureError):
        figures.spot(FREQ[::-1], d[::-1], 1e5)
    with pytest.raises(figures.MeasureError):
        figures.spot(FREQ, d[:-1], 1e5)


def test_noise_shares_add_powers_not_densities():
    # Two sources of 3 and 4 nV/rtHz make 5 nV/rtHz: shares 36 % and 64 %,
    # whichever order they come in.
    freq = np.logspace(3, 6, 31)
    three, four = np.full_like(freq, 3e-9), np.full_like(freq, 4e-9)
    total = np.full_like(freq, 5e-9)
    for sources in ({"a": three, "b": four}, {"b": four, "a": three}):
        shares = figures.noise_shares(freq, total, sources, 1e5)
        assert shares["a"] == pytest.approx(0.36, rel=1e-9)
        assert shares["b"] == pytest.approx(0.64, rel=1e-9)


def test_noise_shares_refuse_sources_larger_than_the_total():
    freq = np.logspace(3, 6, 31)
    with pytest.raises(figures.MeasureError):
        figures.noise_shares(freq, np.full_like(freq, 5e-9),
                             {"a": np.full_like(freq, 4e-9), "b": np.full_like(freq, 4e-9)}, 1e5)

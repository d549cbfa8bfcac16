"""The chop bench's post arithmetic (measure/__main__.py): the crossing times
that make the phases' gap, on ramps with known answers, in both directions."""

import numpy as np
import pytest

from measure import __main__ as posts
from measure import figures


def ramp(t, start, rise, low=0.0, high=1.2):
    """A ramp from low to high over `rise` seconds from `start`."""
    return low + (high - low) * np.clip((t - start) / rise, 0, 1)


T = np.linspace(0, 10e-9, 10001)


def test_crossing_time_of_a_rising_and_a_falling_ramp():
    up = ramp(T, 2e-9, 1e-9)
    down = 1.2 - ramp(T, 1e-9, 2e-9)
    assert posts.crossing_time(T, up, 0.6, 0, 10e-9, True) == pytest.approx(2.5e-9, abs=2e-12)
    assert posts.crossing_time(T, down, 0.6, 0, 10e-9, False) == pytest.approx(2.0e-9, abs=2e-12)


def test_gap_is_on_minus_off_so_an_overlap_is_negative():
    # PH falls through 0.6 V at 2.0 ns; PHB rises through it at 2.5 ns: a
    # 0.5 ns gap. Swapped, the same edges overlap by 0.5 ns.
    off = 1.2 - ramp(T, 1e-9, 2e-9)
    on = ramp(T, 2e-9, 1e-9)
    gap = posts.crossing_time(T, on, 0.6, 0, 10e-9, True) - posts.crossing_time(T, off, 0.6, 0, 10e-9, False)
    assert gap == pytest.approx(0.5e-9, abs=4e-12)
    late_off = 1.2 - ramp(T, 2.5e-9, 2e-9)
    early_on = ramp(T, 1.5e-9, 1e-9)
    gap = (posts.crossing_time(T, early_on, 0.6, 0, 10e-9, True)
           - posts.crossing_time(T, late_off, 0.6, 0, 10e-9, False))
    assert gap == pytest.approx(-1.5e-9, abs=4e-12)


def test_crossing_time_refuses_a_signal_that_starts_past_the_level_or_never_crosses():
    up = ramp(T, 2e-9, 1e-9)
    with pytest.raises(figures.MeasureError):
        posts.crossing_time(T, up, 0.6, 5e-9, 10e-9, True)  # already above
    with pytest.raises(figures.MeasureError):
        posts.crossing_time(T, up, 0.6, 0, 1e-9, True)  # no crossing in the window
    with pytest.raises(figures.MeasureError):
        posts.crossing_time(T, up, 0.6, 0, 1e-9, False)  # wrong direction: below, not above


def test_crossing_time_needs_samples_in_its_window():
    with pytest.raises(figures.MeasureError):
        posts.crossing_time(T, ramp(T, 2e-9, 1e-9), 0.6, 20e-9, 30e-9, True)

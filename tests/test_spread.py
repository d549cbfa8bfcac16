"""Spread over corners: (max - min)/min in percent, whatever the order of the values.

[60, 55, 58, 57] gives 5/55 = 9.0909 %, in that order, reversed and in every
rotation; values with the extremes elsewhere give their own spread. One value,
none, a zero, a negative and a NaN raise.
"""

import numpy as np
import pytest

from measure import figures


def test_spread_is_independent_of_order():
    values = [60.0, 55.0, 58.0, 57.0]
    want = 5.0 / 55.0 * 100.0
    for k in range(len(values)):
        rotated = values[k:] + values[:k]
        assert figures.spread_pct(rotated) == pytest.approx(want, rel=1e-12)
        assert figures.spread_pct(rotated[::-1]) == pytest.approx(want, rel=1e-12)
    assert figures.spread_pct(np.array(values)) == pytest.approx(want, rel=1e-12)


def test_spread_of_other_values():
    assert figures.spread_pct([2.0, 1.0]) == pytest.approx(100.0)
    assert figures.spread_pct([1.0, 2.0, 1.5]) == pytest.approx(100.0)
    assert figures.spread_pct([3.0, 3.0]) == 0.0


@pytest.mark.parametrize(
    "values",
    [[60.0], [], [60.0, 0.0], [60.0, -55.0], [60.0, np.nan], [60.0, np.inf]],
    ids=["one", "none", "zero", "negative", "nan", "inf"],
)
def test_spread_raises(values):
    with pytest.raises(figures.MeasureError):
        figures.spread_pct(values)

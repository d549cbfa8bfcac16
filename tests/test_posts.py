"""The bench posts' own arithmetic (measure/__main__.py) on signals with known
answers: the time average of a supply current, the start or wake time of an
output that settles and of one that never reaches its input, and the refusal
to print a figure that is not finite or to run without a run folder.
"""

import numpy as np
import pytest

from measure import __main__ as posts
from measure import figures


def test_average_is_the_time_average_not_the_sample_mean():
    # A current rising linearly from 1 to 2 uA over 1 us, sampled densely near
    # its end: its time average is 1.5 uA, its sample mean is near 1.9 uA.
    t = np.concatenate((np.linspace(0, 0.8e-6, 9), np.linspace(0.81e-6, 1e-6, 100)))
    i = 1e-6 + t
    assert posts.average(t, i, 0, 1e-6) == pytest.approx(1.5e-6, rel=1e-9)
    assert np.mean(i) > 1.8e-6


def test_average_needs_samples_in_its_window():
    t = np.linspace(0, 1e-6, 101)
    with pytest.raises(figures.MeasureError):
        posts.average(t, np.ones_like(t), 2e-6, 3e-6)


def test_started_counts_to_the_last_exit_of_the_band():
    # An exponential approach to 0.3 V with tau = 50 ns from t = 100 ns: the
    # last exit of +-0.1 % (0.3 mV) is at 100 ns + tau ln(0.3 V / 0.3 mV).
    t = np.linspace(0, 2e-6, 20001)
    out = np.where(t < 100e-9, 0.0, 0.3 * (1 - np.exp(-(t - 100e-9) / 50e-9)))
    expected = 100e-9 + 50e-9 * np.log(1000)
    assert posts.started(t, out, 0.3, 0.0) == pytest.approx(expected, rel=1e-3)
    assert posts.started(t, out, 0.3, 50e-9) == pytest.approx(expected - 50e-9, rel=1e-3)


def test_started_gives_the_whole_window_when_the_output_never_gets_there(capsys):
    # A buffer that never started ends far from its input: the figure is the
    # whole window after the start, which fails any limit shorter than it.
    t = np.linspace(0, 2e-6, 2001)
    out = np.full_like(t, 0.002)
    assert posts.started(t, out, 0.3, 0.5e-6) == pytest.approx(1.5e-6)
    assert "not settled within the run" in capsys.readouterr().out


def test_say_refuses_a_figure_that_is_not_finite():
    with pytest.raises(figures.MeasureError):
        posts.say("ugf_mhz", float("nan"))


def test_a_post_without_its_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit):
        posts.main(["loop"])


def test_a_post_with_no_raw_file_fails(monkeypatch, tmp_path):
    from measure import raw

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(raw.RawError):
        posts.main(["settle"])


def test_the_wake_post_reads_the_peak_after_the_second_edge(monkeypatch, tmp_path, capsys):
    # The second wake rises to 0.41 V at 3.2 us and decays to 0.3 V with
    # tau = 30 ns; the first wake's higher peak (0.5 V) is before EN's edge.
    from measure import raw

    t = np.unique(np.concatenate((np.linspace(0, 4.6e-6, 4601), np.linspace(3.0e-6, 3.6e-6, 6001))))
    out = np.interp(t, [0, 50e-9, 0.3e-6, 0.6e-6, 1.0e-6, 1.1e-6, posts.WAKE_AT, 3.2e-6],
                    [0, 0, 0.5, 0.3, 0.3, 0, 0, 0.41])
    out = np.where(t > 3.2e-6, 0.3 + 0.11 * np.exp(-(t - 3.2e-6) / 30e-9), out)
    run = raw.Raw({"time": t, "v(out)": out, "v(inpx)": np.full_like(t, 0.3)}, "Transient Analysis", "wake")
    monkeypatch.setattr(raw, "read", lambda path: run)
    posts.wake(tmp_path)
    printed = [line.split(" = ") for line in capsys.readouterr().out.splitlines()]
    assert [name for name, _ in printed] == ["wake_ns", "wake_peak_v", "wake_overshoot_mv"]
    values = {name: float(value) for name, value in printed}
    # to 0.3 mV of 0.3 V: 0.11 V decays by 0.3 mV / 0.11 V
    assert values["wake_ns"] == pytest.approx((3.2e-6 - posts.WAKE_AT + 30e-9 * np.log(0.11 / 0.3e-3)) * 1e9,
                                              rel=1e-3)
    assert values["wake_peak_v"] == pytest.approx(0.41, rel=1e-6)
    assert values["wake_overshoot_mv"] == pytest.approx(110, rel=1e-4)

"""The chop bench's post arithmetic (measure/__main__.py): the crossing times
that make the phases' gap, on ramps with known answers, in both directions;
the charge an edge draws through INP's source, on pulses of known area and
sign over a leakage baseline, alone and in the whole post."""

import re

import numpy as np
import pytest

from measure import __main__ as posts
from measure import figures, raw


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


# ------------------------------------------------------------ INP charge

def pulse(t, start, amplitude, width, edge=0.2e-9):
    """A trapezoid from `start`: `edge` up, `width` flat, `edge` down; its
    area is amplitude (width + edge)."""
    corners = [start, start + edge, start + edge + width, start + 2 * edge + width]
    return amplitude * np.interp(t, corners, [0, 1, 1, 0])


def uneven(start, end):
    """Sample times as a transient run gives them: fine after each CHOP edge,
    coarse between, none on the pulses' corners."""
    return np.unique(np.concatenate([np.linspace(start, end, 601)] + [
        np.linspace(edge + 0.037e-9, edge + 40e-9, 1500) for _, edge, _ in posts.CHOP_EDGES]))


def test_edge_charge_is_a_pulses_area_over_its_baseline():
    # 10 uA for 1 ns (+0.2 ns edges): 12 fC, on 3 nA of leakage that flows
    # through the whole 600 ns window (1.8 fC, taken out).
    t = uneven(0, 2.4e-6)
    leak = 3e-9
    i = leak + pulse(t, 1.2003e-6, 10e-6, 1e-9)
    assert posts.edge_charge(t, i, 1.2e-6, 1.8e-6) == pytest.approx(12e-15, rel=0.01)
    assert posts.edge_charge(t, leak - (i - leak), 1.2e-6, 1.8e-6) == pytest.approx(-12e-15, rel=0.01)


def test_edge_charge_of_a_decaying_current_counts_its_tail_in_the_window():
    # 7.5 fC leaving with tau = 5 ns after 1.8 us, on a leakage of -2 nA.
    t = uneven(0, 2.4e-6)
    tau = 5e-9
    i = -2e-9 + np.where(t > 1.8e-6, 7.5e-15 / tau * np.exp(-(t - 1.8e-6) / tau), 0)
    assert posts.edge_charge(t, i, 1.8e-6, 2.4e-6) == pytest.approx(7.5e-15, rel=0.01)


def test_edge_charge_needs_two_samples_inside_the_run():
    t = np.linspace(0, 2.4e-6, 25)  # 100 ns apart
    i = np.zeros_like(t)
    with pytest.raises(figures.MeasureError, match="fewer than two"):
        posts.edge_charge(t, i, 1.21e-6, 1.29e-6)
    with pytest.raises(figures.MeasureError):
        posts.edge_charge(t, i, 2.0e-6, 3.0e-6)


# the pulses in the synthetic run: {(point, edge): charge, C}
CHARGES = {(1, "rise"): 12.7e-15, (1, "fall"): -7.5e-15, (2, "rise"): 7.5e-15, (2, "fall"): 3.0e-15}


def transient(vectors, drop, plot):
    """A transient plot of the vectors, less those named in drop."""
    return raw.Raw({name: v for name, v in vectors.items() if name not in drop}, "Transient Analysis", plot)


def post_lines(monkeypatch, capsys, post, run, folder):
    """The lines a post prints when it reads the given run."""
    monkeypatch.setattr(raw, "read", lambda path: run)
    post(folder)
    return capsys.readouterr().out.splitlines()


def printed(lines):
    """The figures a post printed: their names in order, and {name: [values]}."""
    names, values = [], {}
    for line in lines:
        if re.fullmatch(r"\w+ = \S+", line):
            name, value = line.split(" = ")
            names.append(name)
            values.setdefault(name, []).append(float(value))
    return names, values


def chop_run(drop=()):
    """A chop plot: phases 2 ns apart at the rise and 3 ns at the fall, each
    OUT kicked 1 mV (tau = 20 ns) by each edge, and INP's source current a
    leakage of 4 nA with a 2 ns pulse of CHARGES' area 0.3 ns after each edge."""
    t = uneven(0, 2.4e-6)
    ph = np.interp(t, [0, 1.202e-6, 1.203e-6, 1.805e-6, 1.806e-6, 2.4e-6], [1.2, 1.2, 0, 0, 1.2, 1.2])
    phb = np.interp(t, [0, 1.204e-6, 1.205e-6, 1.802e-6, 1.803e-6, 2.4e-6], [0, 0, 1.2, 1.2, 0, 0])
    vectors = {"time": t, "v(vdd)": np.full_like(t, 1.2), "v(xdut1.ph)": ph, "v(xdut1.phb)": phb}
    for n, level in enumerate(posts.CHOP_INPUTS, 1):
        out, current = np.full_like(t, level), np.full_like(t, 4e-9)
        for _, start, _ in posts.CHOP_EDGES:
            out += np.where(t > start, 1e-3 * np.exp(-(t - start) / 20e-9), 0)
        for edge, start, _ in posts.CHOP_EDGES:
            current += pulse(t, start + 0.3e-9, CHARGES[n, edge] / 2.2e-9, 2e-9)
        vectors.update({f"v(out{n})": out, f"v(inp{n})": np.full_like(t, level), f"i(vinp{n})": current})
    return transient(vectors, drop, "chop")


def test_the_chop_post_prints_each_edges_charge_and_the_average_current(monkeypatch, tmp_path, capsys):
    lines = post_lines(monkeypatch, capsys, posts.chop, chop_run(), tmp_path)
    names, values = printed(lines)
    per_point = ["chop_settle_ns", "inp_charge_fc"] * 2 + ["inp_current_na"]
    assert names == ["gap_ns"] * 2 + per_point * 2
    assert values["gap_ns"] == pytest.approx([2.0, 3.0], abs=1e-3)
    expected = [CHARGES[n, edge] * 1e15 for n in (1, 2) for edge in ("rise", "fall")]
    assert values["inp_charge_fc"] == pytest.approx(expected, rel=0.01)
    # (12.7 - 7.5) fC and (7.5 + 3.0) fC at 0.5 M rises and falls a second
    assert values["inp_current_na"] == pytest.approx([2.6, 5.25], rel=0.01)
    # the sign convention is stated before each figure
    for k, line in enumerate(lines):
        if line.startswith(("inp_charge_fc", "inp_current_na")):
            assert "positive out of INP" in lines[k - 1]
    # the kick lines as before
    kicks = [line for line in lines if re.fullmatch(
        r"CHOP (rise|fall): OUT kick \S+ mV, INP kick \S+ mV, OUT step \S+ mV", line)]
    assert len(kicks) == 4


def test_the_chop_post_fails_without_a_sources_current(monkeypatch, tmp_path):
    monkeypatch.setattr(raw, "read", lambda path: chop_run(drop=["i(vinp2)"]))
    with pytest.raises(raw.RawError, match="vinp2"):
        posts.chop(tmp_path)


# ------------------------------------------------------------ CHOP pulses

# the synthetic pulse run at INP 0.15 V: CHOP high for 1 ns (a triangle of
# 1 ns edges) and 3 ns at half height, then up and held; OUT kicked 1 ns
# after each rise, decaying with tau = 10 ns
RISES = (1.2e-6, 1.6e-6, 2.0e-6)
KICKS = (0.5e-3, 2e-3, 1e-3)
TAU = 10e-9


def pulse_run(stuck=False, drop=()):
    """A chop_pulse plot: the 1 ns pulse takes PH down to 0.5 V and PHB up
    to 0.3 V (one phase flips), the 3 ns pulse flips both and back, the step
    flips both for good; `stuck` leaves the 3 ns pulse's phases crossed."""
    t = np.unique(np.concatenate([np.linspace(0, 2.4e-6, 2401)] + [
        np.linspace(rise, rise + 200e-9, 8001) for rise in RISES]))
    a, b, c = RISES
    chopx = np.interp(t, [0, a - 0.5e-9, a + 0.5e-9, a + 1.5e-9, b - 0.5e-9, b + 0.5e-9, b + 2.5e-9, b + 3.5e-9,
                          c - 0.5e-9, c + 0.5e-9, 2.4e-6], [0, 0, 1.2, 0, 0, 1.2, 1.2, 0, 0, 1.2, 1.2])
    back = 1.2 if not stuck else 0
    ph = np.interp(t, [0, a + 1e-9, a + 2e-9, a + 3e-9, b + 1e-9, b + 2e-9, b + 4e-9, b + 5e-9,
                       c + 1e-9, c + 2e-9, 2.4e-6], [1.2, 1.2, 0.5, 1.2, 1.2, 0, 0, back, back, 0, 0])
    phb = np.interp(t, [0, a + 1e-9, a + 2e-9, a + 3e-9, b + 2e-9, b + 3e-9, b + 4e-9, b + 4.5e-9,
                        c + 2e-9, c + 3e-9, 2.4e-6], [0, 0, 0.3, 0, 0, 1.2, 1.2, 1.2 - back, 1.2 - back, 1.2, 1.2])
    out = np.full_like(t, 0.15)
    for rise, kick in zip(RISES, KICKS):
        out += np.where(t >= rise + 1e-9, kick * np.exp(-(t - rise - 1e-9) / TAU), 0)
    vectors = {"time": t, "v(vdd)": np.full_like(t, 1.2), "v(chopx)": chopx, "v(out)": out,
               "v(xdut.ph)": ph, "v(xdut.phb)": phb}
    return transient(vectors, drop, "chop_pulse")


def test_the_chop_pulse_post_reads_each_pulses_flip_kick_and_settling(monkeypatch, tmp_path, capsys):
    lines = post_lines(monkeypatch, capsys, posts.chop_pulse, pulse_run(), tmp_path)
    names, values = printed(lines)
    per_pulse = ["ph_flipped", "phb_flipped", "pulse_flipped", "pulse_kick_mv", "pulse_settle_ns"]
    assert names == per_pulse * 2 + ["step_kick_mv", "step_settle_ns"]
    assert values["ph_flipped"] == [1, 1]
    assert values["phb_flipped"] == [0, 1]
    assert values["pulse_flipped"] == [0, 1]
    assert values["pulse_kick_mv"] == pytest.approx([0.5, 2.0], rel=1e-3)
    assert values["step_kick_mv"] == pytest.approx([1.0], rel=1e-3)
    # 1 ns to the kick, then tau ln(kick / 0.15 mV), the band of 0.1 % of 0.15 V
    settle = [1 + TAU * 1e9 * np.log(kick / 0.15e-3) for kick in KICKS]
    assert values["pulse_settle_ns"] + values["step_settle_ns"] == pytest.approx(settle, rel=1e-3)
    # a label line with the width before each pulse's figures
    labels = [line for line in lines if line.startswith("CHOP pulse")]
    assert [line.split(":")[0] for line in labels] == ["CHOP pulse 1 ns", "CHOP pulse 3 ns"]
    assert lines.index(labels[1]) == lines.index(labels[0]) + 6
    assert lines[-1] == "each pulse's kick over the step's: 1 ns 0.50, 3 ns 2.00"


def test_the_chop_pulse_post_fails_when_a_pulse_leaves_the_phases_crossed(monkeypatch, tmp_path):
    monkeypatch.setattr(raw, "read", lambda path: pulse_run(stuck=True))
    with pytest.raises(figures.MeasureError, match="not straight again"):
        posts.chop_pulse(tmp_path)


def test_the_chop_pulse_post_fails_without_a_phase(monkeypatch, tmp_path):
    monkeypatch.setattr(raw, "read", lambda path: pulse_run(drop=["v(xdut.phb)"]))
    with pytest.raises(raw.RawError, match="phb"):
        posts.chop_pulse(tmp_path)

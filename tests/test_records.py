"""The records' measurements (tools/records.py) on inputs whose figures are known.

Noise: a power-law integral is exact for white, 1/f and 1/f^2 densities;
on two resistors' thermal noise through one RC pole (records_noise_rc.sp)
the total, ngspice's own integral and the analytic one agree, and the
source resistor's share and the rest come out in the ratio of the two
resistors. Schedule: three cycles of a gated first-order follower
(records_schedule.sp) wake in tau ln(1000), sample with the follower's
offset as error, and draw a supply current whose average, awake and asleep
means and energy a cycle follow from the deck's parameters; a run that is
short, an EN that is not high when the schedule says, an INP that does not
move, or a waveform that jumps at a repeated time is refused. The deck
handling, the log scan and the fit folder check on small texts.
"""

import math
import sys

import numpy as np
import pytest

from conftest import CASES, ROOT
from measure import raw

sys.path.insert(0, str(ROOT / "tools"))
import records  # noqa: E402

K_BOLTZMANN = 1.380649e-23
KELVIN = 300.15  # ngspice's default 27 C


# ------------------------------------------------------------ noise

def test_noise_integral_is_exact_for_power_laws():
    freq = np.logspace(3, 8, 101)
    white, flicker, steep = 1e-16, 2e-11, 1e-3
    assert records.noise_integral(freq, np.full_like(freq, math.sqrt(white))) == pytest.approx(
        math.sqrt(white * (1e8 - 1e3)), rel=1e-12)
    assert records.noise_integral(freq, np.sqrt(flicker / freq)) == pytest.approx(
        math.sqrt(flicker * math.log(1e5)), rel=1e-12)
    assert records.noise_integral(freq, np.sqrt(steep / freq ** 2)) == pytest.approx(
        math.sqrt(steep * (1 / 1e3 - 1 / 1e8)), rel=1e-12)


def test_noise_integral_refuses_bad_spectra():
    freq = np.logspace(3, 8, 11)
    with pytest.raises(ValueError):
        records.noise_integral(freq, np.zeros_like(freq))
    with pytest.raises(ValueError):
        records.noise_integral(freq[::-1], np.ones_like(freq))
    with pytest.raises(ValueError):
        records.noise_integral(freq, np.full_like(freq, np.nan))


def test_without_takes_out_an_uncorrelated_part():
    assert records.without(5.0, 3.0) == pytest.approx(4.0)
    with pytest.raises(records.RecordError):
        records.without(3.0, 5.0)


def test_rc_noise_total_and_source_share(ngspice):
    out, log = ngspice("records_noise_rc.sp")
    records.check_log(log, "records_noise_rc")
    got = records.noise_figures(raw.read(out / "noise_spectra.raw"), raw.read(out / "noise_total.raw"),
                                source="onoise_rs")
    rs, r2, c = 1e3, 9e3, 1e-12
    fc = 1 / (2 * math.pi * (rs + r2) * c)
    band = fc * (math.atan(got["f_high"] / fc) - math.atan(got["f_low"] / fc))
    want = math.sqrt(4 * K_BOLTZMANN * KELVIN * (rs + r2) * band)
    assert (got["f_low"], got["f_high"]) == pytest.approx((1e3, 1e8), rel=1e-9)
    assert got["total"] == pytest.approx(want, rel=2e-3)
    assert got["total_here"] == pytest.approx(got["total"], rel=1e-3)
    assert got["source"] == pytest.approx(want * math.sqrt(rs / (rs + r2)), rel=2e-3)
    assert got["without_source"] == pytest.approx(want * math.sqrt(r2 / (rs + r2)), rel=2e-3)


def test_noise_figures_refuse_integrals_that_disagree(ngspice):
    out, _ = ngspice("records_noise_rc.sp")
    spectra = raw.read(out / "noise_spectra.raw")
    totals = raw.read(out / "noise_total.raw")
    totals["v(onoise_total)"] = totals["v(onoise_total)"] * 1.01
    with pytest.raises(records.RecordError):
        records.noise_figures(spectra, totals, source="onoise_rs")


# ------------------------------------------------------------ schedule

NAMES = ("v(enx)", "v(inpx)", "v(out)", "v(vdd)", "i(vdd)")


@pytest.fixture
def schedule_run(ngspice):
    out, log = ngspice("records_schedule.sp")
    records.check_log(log, "records_schedule")
    data = raw.read(out / "telemetry.raw")
    waves, repeated = records.distinct(data["time"], *(raw.vec(data, n) for n in NAMES))
    params = records.deck_params((CASES / "records_schedule.sp").read_text())
    return waves, params


def test_schedule_wake_and_sample_error(schedule_run):
    (t, enx, inpx, out, vdd, _), p = schedule_run
    cycles = records.schedule(t, enx, inpx, out, p, p["vdd"])
    assert [c[0] for c in cycles] == pytest.approx([0.0, 2e-6, 4e-6])
    assert [c[1] for c in cycles] == pytest.approx([0.15, 0.3, 0.2])
    for _, _, wake, err in cycles:
        assert wake == pytest.approx(p["tau"] * math.log(1000), rel=2e-3)
        assert err == pytest.approx(p["offset"], rel=1e-6)


def test_schedule_supply(schedule_run):
    (t, _, _, _, vdd, idd), p = schedule_run
    whole, energy, awake, asleep = records.supply(t, vdd, idd, p)
    on, off, period, ton = p["ion"], p["ioff"], p["period"], p["ton"]
    # EN's 1 ns edges: the rising one lies in the on-time, the falling one
    # in the sleep, each worth half a nanosecond of full current.
    assert whole == pytest.approx(off + (on - off) * ton / period, rel=1e-6)
    assert energy == pytest.approx(p["vdd"] * whole * period, rel=1e-6)
    assert awake == pytest.approx(off + (on - off) * (ton - 0.5e-9) / ton, rel=1e-6)
    assert asleep == pytest.approx(off + (on - off) * 0.5e-9 / (period - ton), rel=1e-4)


def test_schedule_refuses_a_short_run(schedule_run):
    (t, enx, inpx, out, _, _), p = schedule_run
    with pytest.raises(records.RecordError, match="periods"):
        records.schedule(t, enx, inpx, out, dict(p, ncycle=4), p["vdd"])


def test_schedule_refuses_en_low_when_awake(schedule_run):
    (t, enx, inpx, out, _, _), p = schedule_run
    enx = np.where((t > 2.1e-6) & (t < 2.4e-6), 0.0, enx)
    with pytest.raises(records.RecordError, match="cycle 1: EN"):
        records.schedule(t, enx, inpx, out, p, p["vdd"])


def test_schedule_refuses_an_input_that_does_not_move(schedule_run):
    (t, enx, _, out, _, _), p = schedule_run
    with pytest.raises(records.RecordError, match="stays"):
        records.schedule(t, enx, np.full_like(t, 0.2), out, p, p["vdd"])


def test_distinct_drops_repeated_times_and_refuses_jumps():
    t = np.array([0.0, 1.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.0, 1.0 + 1e-12, 2.0, 3.0])
    (t2, v2), dropped = records.distinct(t, v)
    assert dropped == 1 and list(t2) == [0.0, 1.0, 2.0, 3.0] and v2[1] == pytest.approx(1.0 + 1e-12)
    with pytest.raises(records.RecordError, match="jumps"):
        records.distinct(t, np.array([0.0, 1.0, 1.5, 2.0, 3.0]))


# ------------------------------------------------------------ decks, logs, fits

def test_deck_params_with_prefixes_and_refusals():
    text = ("* title\n.param period=10u ton=2u tadc=1.99u ncycle=100\n.PARAM f=100meg x=-1.5e-3\n"
            ".param chop = 1\nv1 a 0 1\n")
    assert records.deck_params(text) == pytest.approx(
        {"period": 10e-6, "ton": 2e-6, "tadc": 1.99e-6, "ncycle": 100, "f": 100e6, "x": -1.5e-3, "chop": 1})
    with pytest.raises(records.RecordError):
        records.deck_params(".param a={b*2}\n")
    with pytest.raises(records.RecordError):
        records.deck_params(".param chop =\n")
    with pytest.raises(records.RecordError):
        records.deck_params(".param chop\n")


def test_deck_params_of_the_records_decks_hold_chop_straight():
    for name in ("telemetry.sp", "noise.sp"):
        assert records.deck_params((records.DECKS / name).read_text())["chop"] == 0


def test_assemble_includes_after_the_title_and_sets_params():
    text = "* title\n.param period=10u ncycle=100\n.tran 1n {ncycle*period}\n.end\n"
    deck = records.assemble(text, "/h/header.spice", "/n/cells.spice", {"ncycle": 10})
    assert deck.splitlines() == ["* title", ".include /h/header.spice", ".include /n/cells.spice",
                                 ".param period=10u ncycle=10", ".tran 1n {ncycle*period}", ".end"]
    with pytest.raises(records.RecordError):
        records.assemble(text, "h", "n", {"ton": 1})
    deck = records.assemble(text + ".param chop = 0\n", "h", "n", {"chop": 1})
    assert ".param chop=1" in deck.splitlines() and ".param period=10u ncycle=100" in deck.splitlines()


@pytest.mark.parametrize("line", ["Error: unknown subckt: x1", "doAnalyses: TRAN:  Timestep too small",
                                  "Fatal error in osdi", "ngspice aborted", "Unknown model type psp103",
                                  "Error on line 12"])
def test_check_log_refuses_failed_runs(line):
    with pytest.raises(records.RecordError):
        records.check_log(f"Circuit: * deck\n{line}\nNo. of Data Rows : 10\n", "log")


def test_fitted_needs_a_finished_fit(tmp_path):
    for name in ("isle_drive_model.spice", "header.spice", "cells.spice"):
        (tmp_path / name).write_text("*\n")
    (tmp_path / "command.log").write_text("operating point: OUT 0.2 V\nmodel rise_ns = 14.4\n")
    with pytest.raises(records.RecordError, match="did not finish"):
        records.fitted(tmp_path)
    (tmp_path / "command.log").write_text("model fall_ns = 14.6\nsettle_err_pct = 3.652\n")
    assert records.fitted(tmp_path) == pytest.approx(3.652)
    (tmp_path / "cells.spice").unlink()
    with pytest.raises(records.RecordError, match="missing"):
        records.fitted(tmp_path)


def test_against_compares_cycle_by_cycle():
    model = {"cycles": [(0, 0.15, 300e-9, 1.8e-3), (1e-5, 0.3, 330e-9, 1.4e-3), (2e-5, 0.15, 300e-9, 1.8e-3)],
             "whole": 55e-6, "energy": 0.66e-9}
    transistors = {"cycles": [(0, 0.15, 330e-9, 2.0e-3), (1e-5, 0.3, 330e-9, 1.4e-3)],
                   "whole": 50e-6, "energy": 0.6e-9}
    got = records.against(model, transistors)
    assert got["scan_wake_diff_worst_pct"] == pytest.approx(100 * 30 / 330)
    assert got["scan_sample_error_diff_worst_mv"] == pytest.approx(0.2)
    assert got["scan_idd_average_diff_pct"] == pytest.approx(10.0)
    assert got["scan_energy_diff_pct"] == pytest.approx(10.0)
    transistors["cycles"][1] = (1e-5, 0.2, 330e-9, 1.4e-3)
    with pytest.raises(records.RecordError):
        records.against(model, transistors)

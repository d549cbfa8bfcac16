"""The model bench's fits, on responses whose parameters are known, its
netlist and deck handling on small texts, and the compiled model's chopper
(model_chop.sp): each CHOP edge's charge and the offset's flip."""

import math
import shutil
import subprocess

import numpy as np
import pytest

from conftest import CASES, ROOT, deck_params, run_ngspice
from measure import figures, raw
from model import fit

FREQ = np.logspace(3, math.log10(5e8), 115)


def test_stage1_fit_recovers_poles_and_feedthroughs():
    gm, poles, cgd1, cgd2 = 450e-6, (140e6, 1.6e9, 800e6), 125e-15, 135e-15
    a, b, h = fit.stage1_response(FREQ, gm, *poles)
    s = 2j * np.pi * FREQ
    found = fit.stage1_fit(FREQ, a - s * cgd1, b + s * cgd2 * h, gm)
    for got, want in zip(found, (*poles, cgd1, cgd2)):
        assert got == pytest.approx(want, rel=0.02)


def test_stage1_response_is_the_mirror_pole_zero_pair_for_a_differential_input():
    gm, fpm = 1e-3, 100e6
    a, b, _ = fit.stage1_response(FREQ, gm, fpm, 1e9, 1e15)
    s = 2j * np.pi * FREQ
    pair = gm * (1 + s / (4 * np.pi * fpm)) / (1 + s / (2 * np.pi * fpm))
    assert np.allclose((a - b) / 2, pair, rtol=1e-9)


def test_miller_fit_recovers_cc_rz_cxo():
    cc, rz, cxo = 1.1e-12, 1.1e3, 60e-15
    freq = np.logspace(5, math.log10(3e9), 100)
    s = 2j * np.pi * freq
    y = s * cc / (1 + s * rz * cc) + s * cxo
    got = fit.miller_fit(freq, y)
    assert got == pytest.approx((cc, rz, cxo), rel=1e-3)


def test_miller_fit_refuses_a_negative_capacitance():
    freq = np.logspace(5, 9, 50)
    with pytest.raises(fit.FitError):
        fit.miller_fit(freq, -2j * np.pi * freq * 1e-12)


def test_conductance_capacitance():
    freq = np.logspace(3, 9, 61)
    g, c = fit.conductance_capacitance(freq, 2e-5 + 2j * np.pi * freq * 3e-13, 1e6, 1e8)
    assert (g, c) == pytest.approx((2e-5, 3e-13), rel=1e-9)
    with pytest.raises(fit.FitError):
        fit.conductance_capacitance(freq, freq * 0j, 1e6, 1.1e6)


def test_noise_fit_recovers_white_and_flicker():
    freq = np.logspace(3, 7, 81)
    white, kf = 1.4e-16, 2.1e-11
    got = fit.noise_fit(freq, np.sqrt(white + kf / freq))
    assert got == pytest.approx((white, kf), rel=1e-6)


def test_settle_err_takes_the_worse_edge_either_way_round():
    assert fit.settle_err_pct({"rise": 10.0, "fall": 20.0}, {"rise": 11.0, "fall": 19.0}) == pytest.approx(10.0)
    assert fit.settle_err_pct({"rise": 20.0, "fall": 10.0}, {"rise": 19.0, "fall": 11.0}) == pytest.approx(10.0)


NETLIST = """* extracted
.subckt isle_drive VDD VSS EN CHOP INP
+ FB OUT
X0 x pb VDD VDD sg13_lv_pmos w=5u l=1u
X1 OUT x VSS VSS sg13_lv_nmos w=10u l=0.2u
X2 OUT pc x VDD sg13_lv_pmos w=5u l=0.3u
.ends
"""


def test_with_x_port_adds_a_probe_subcircuit():
    text = fit.with_x_port(NETLIST)
    assert text.startswith(NETLIST)
    probe = text[len(NETLIST):]
    assert ".subckt isle_drive_probe VDD VSS EN CHOP INP FB OUT X PB PC" in probe
    assert "X1 OUT x VSS VSS" in probe and probe.rstrip().endswith(".ends isle_drive_probe")
    assert "+ FB OUT" not in probe


@pytest.mark.parametrize("broken", [NETLIST.replace("isle_drive", "other"),
                                    NETLIST.replace("+ FB OUT", "+ OUT FB"),
                                    NETLIST.replace("EN CHOP INP", "EN INP"),
                                    NETLIST.replace("EN CHOP INP", "EN INP CHOP"),
                                    NETLIST.replace(" x ", " y "),
                                    NETLIST.replace(" pc ", " pd ")])
def test_with_x_port_refuses_a_netlist_it_cannot_probe(broken):
    with pytest.raises(fit.FitError):
        fit.with_x_port(broken)


def test_bench_deck_on_the_model_drops_the_inner_probes():
    deck = fit.bench_deck("settle", "h.spice", "m.spice", model=True, rename={"settle.raw": "settle_model.raw"})
    assert "xdut." not in deck.lower()
    assert ".save v(inpx) v(out)" in deck
    assert "write settle_model.raw" in deck
    assert fit.bench_deck("settle", "h.spice", "n.spice").count("v(xdut.pb)") == 1


def test_bench_deck_drops_every_buffers_inner_probes_on_the_model():
    deck = fit.bench_deck("chop", "h.spice", "m.spice", model=True, rename={"chop.raw": "chop_model.raw"})
    assert "xdut1." not in deck.lower() and "xdut2 vdd 0 en chop inp2 out2 out2 isle_drive" in deck
    assert ".save v(chopx) v(inp1) v(out1) v(inp2) v(out2) v(vdd)" in deck
    assert "write chop_model.raw" in deck
    assert "v(xdut1.ph) v(xdut1.phb)" in fit.bench_deck("chop", "h.spice", "n.spice")


def test_pb_coupling_recovers_both_couplings():
    freq = np.logspace(5, 9, 81)
    s = 2j * np.pi * freq
    gpb, cpb, fpt, ckt, cko = 300e-6, 6e-12, 1.2e9, 17e-15, 14e-15
    v_inp = s * ckt * 0.5 / (1 + s / (2 * np.pi * fpt)) / (gpb + s * cpb)
    v_out = s * cko / (gpb + s * cpb)
    got = fit.pb_coupling(freq, v_inp, v_out, gpb, cpb, fpt)
    assert got == pytest.approx((ckt, cko), rel=1e-6)


def test_pb_coupling_refuses_a_negative_coupling():
    freq = np.logspace(5, 9, 81)
    s = 2j * np.pi * freq
    v = s * 1e-14 / (300e-6 + s * 6e-12)
    with pytest.raises(fit.FitError):
        fit.pb_coupling(freq, v, -v, 300e-6, 6e-12, 1.2e9)


# ------------------------------------------------------------ stage 2's law

@pytest.mark.parametrize("ic6", [0.3, 0.9, 4.0])
def test_stage2_fit_recovers_the_inversion_coefficient(ic6):
    x = np.arange(-0.3, 0.3001, 0.005)
    gm6, i7 = 3.7e-3, 170e-6
    i = fit.stage2_current(x, ic6, gm6, i7)
    assert fit.stage2_fit(x, i, gm6, i7) == pytest.approx(ic6, rel=1e-3)
    # the slope at the point is gm6 into OUT for X down
    ends = fit.stage2_current(np.array([-1e-6, 1e-6]), ic6, gm6, i7)
    assert (ends[0] - ends[1]) / 2e-6 == pytest.approx(gm6, rel=1e-6)


def test_stage2_current_is_the_weak_and_strong_inversion_limits():
    gm6, i7, x = 2e-3, 100e-6, np.array([-0.02, 0.02])
    # weak: i7 (1 - exp(gm6 x / i7)); strong: i7 (1 - (1 + gm6 x / (2 i7))^2)
    assert fit.stage2_current(x, 1e-4, gm6, i7) == pytest.approx(i7 * (1 - np.exp(gm6 * x / i7)), rel=1e-3)
    assert fit.stage2_current(x, 1e4, gm6, i7) == pytest.approx(i7 * (1 - (1 + gm6 * x / (2 * i7)) ** 2), rel=2e-2)


def test_stage2_fit_refuses_what_it_cannot_fit():
    x = np.arange(-0.3, 0.3001, 0.005)
    gm6, i7 = 3.7e-3, 170e-6
    i = fit.stage2_current(x, 0.9, gm6, i7)
    with pytest.raises(figures.MeasureError):
        fit.stage2_fit(x, np.where(x > 0.05, np.nan, i), gm6, i7)
    with pytest.raises(fit.FitError):
        fit.stage2_fit(x[x > 0.02], i[x > 0.02], gm6, i7)
    with pytest.raises(fit.FitError):
        fit.stage2_fit(x, -i, gm6, i7)


# ------------------------------------------------------------ the chop deck

def test_kick_keeps_the_larger_excursion_and_its_sign():
    t = np.linspace(0, 100e-9, 1001)
    dip = -2e-3 * np.exp(-((t - 20e-9) / 2e-9) ** 2)
    bump = 5e-3 * np.exp(-((t - 50e-9) / 5e-9) ** 2)
    assert fit.kick(t, 0.15 + dip + bump, 10e-9, 90e-9) == pytest.approx(5e-3, rel=1e-6)
    assert fit.kick(t, 0.15 - dip - bump, 10e-9, 90e-9) == pytest.approx(-5e-3, rel=1e-6)
    assert fit.kick(t, 0.15 + dip + bump / 5, 10e-9, 90e-9) == pytest.approx(-2e-3, rel=1e-6)
    with pytest.raises(fit.FitError):
        fit.kick(t, 0.15 + bump, 10e-9, 200e-9)
    with pytest.raises(figures.MeasureError):
        fit.kick(t, np.where(t > 60e-9, np.nan, 0.15), 10e-9, 90e-9)


# Known edges: OUT jumps by kick at 0.5 ns past CHOP's source edge, then
# decays with tau to its level before plus step; INP dips by inp_kick.
TAU, T = 4e-9, np.arange(0, 2.4e-6 + 1e-12, 0.1e-9)
EDGE_FIGS = {(0.15, "rise"): (13.8e-3, 1e-3, -48e-3), (0.15, "fall"): (13.9e-3, -1e-3, -49e-3),
             (0.3, "rise"): (9.2e-3, 0.0, 46e-3), (0.3, "fall"): (-9.2e-3, 0.0, -45e-3)}


def chop_data():
    data = {"time": T.copy(), "v(vdd)": np.full_like(T, 1.2)}
    for n, level in enumerate(fit.CHOP_INPUTS, 1):
        out, inp = np.full_like(T, level), np.full_like(T, level)
        for edge, start, _ in fit.CHOP_EDGES:
            kick, step, inp_kick = EDGE_FIGS[level, edge]
            after = T >= start + 0.5e-9
            decay = np.exp(-(T[after] - start - 0.5e-9) / TAU)
            out[after] += step + (kick - step) * decay
            inp[after] += inp_kick * decay
        data[f"v(out{n})"], data[f"v(inp{n})"] = out, inp
    return data


def test_chop_figures_on_known_edges():
    got = fit.chop_figures(chop_data())
    assert sorted(got) == sorted(EDGE_FIGS)
    for (level, edge), (kick, step, inp_kick) in EDGE_FIGS.items():
        before = level + (EDGE_FIGS[level, "rise"][1] if edge == "fall" else 0)
        final = before + step
        settle_ns, out_mv, inp_mv, step_mv = got[level, edge]
        # last exit of 0.1 % of the final value by the exponential, from the source edge's midpoint
        assert settle_ns == pytest.approx(TAU * math.log(abs(kick - step) / (0.001 * final)) * 1e9, abs=0.02)
        assert out_mv == pytest.approx(kick * 1e3, rel=1e-6)
        assert inp_mv == pytest.approx(inp_kick * 1e3, rel=1e-6)
        assert step_mv == pytest.approx(step * 1e3, abs=1e-6)


def test_chop_figures_refuse_a_missing_or_garbled_vector():
    data = chop_data()
    del data["v(inp2)"]
    with pytest.raises(raw.RawError):
        fit.chop_figures(data)
    data = chop_data()
    data["v(out1)"][100] = np.nan
    with pytest.raises(figures.MeasureError):
        fit.chop_figures(data)


def phases(delay_rise, delay_fall):
    """CHOP's source and the two phases as 0.1 ns ramps: PH falls, then PHB
    rises delay_rise after CHOP's midpoint; the reverse at the fall."""
    ramp = lambda t0, up: np.clip((T - t0) / 0.1e-9 + 0.5, 0, 1) if up else 1 - np.clip((T - t0) / 0.1e-9 + 0.5, 0, 1)  # noqa: E731
    chop = 1.2 * (ramp(1.2005e-6, True) - ramp(1.8005e-6, True))
    phb = 1.2 * (ramp(1.2005e-6 + delay_rise, True) - ramp(1.8005e-6 + 0.5e-9, True))
    ph = 1.2 * (ramp(1.2005e-6 + 0.5e-9, False) + ramp(1.8005e-6 + delay_fall, True))
    return {"time": T.copy(), "v(vdd)": np.full_like(T, 1.2), "v(chopx)": chop, "v(xdut1.ph)": ph,
            "v(xdut1.phb)": phb}


def test_phase_delay_is_the_mean_of_both_edges():
    assert fit.phase_delay(phases(1.1e-9, 1.3e-9)) == pytest.approx(1.2e-9, abs=1e-12)
    with pytest.raises(fit.FitError):
        fit.phase_delay(phases(1.1e-9, 25e-9))
    data = phases(1.1e-9, 1.3e-9)
    data["v(xdut1.phb)"] = np.zeros_like(T)
    with pytest.raises(figures.MeasureError):
        fit.phase_delay(data)
    del data["v(xdut1.ph)"]
    with pytest.raises(raw.RawError):
        fit.phase_delay(data)


def test_fit_kicks_finds_each_levels_charge():
    # each level's kick grows with its own charge, one bent, one inverted
    model = lambda q: {0.15: 1.4e12 * q[0.15] + 2e25 * q[0.15] ** 2, 0.3: -0.9e12 * q[0.3]}  # noqa: E731
    calls = []
    targets = {0.15: 13.8e-3, 0.3: 9.2e-3}
    got = fit.fit_kicks(lambda q: calls.append(dict(q)) or model(q), targets, 10e-15)
    kicks = model(got)
    for level in targets:
        assert kicks[level] == pytest.approx(targets[level], rel=0.005)
    assert got[0.3] == pytest.approx(-9.2e-3 / 0.9e12, rel=0.005)
    assert len(calls) <= 8


@pytest.mark.parametrize("broken", [lambda q: {0.15: 1e12 * q[0.15]},
                                    lambda q: {0.15: 1e12 * q[0.15], 0.3: math.nan},
                                    lambda q: {0.15: 1e12 * q[0.15], 0.3: 1e-3}])
def test_fit_kicks_refuses_a_model_that_does_not_answer(broken):
    with pytest.raises(fit.FitError):
        fit.fit_kicks(broken, {0.15: 13.8e-3, 0.3: 9.2e-3}, 10e-15)


# ------------------------------------------------------------ the compiled model's chopper

@pytest.fixture
def model_chop(tmp_path):
    openvaf = shutil.which("openvaf")
    if openvaf is None:
        pytest.fail("openvaf is not on PATH")
    done = subprocess.run([openvaf, str(ROOT / "model" / "isle_drive.va"), "-o", str(tmp_path / "isle_drive.osdi")],
                          capture_output=True, text=True, timeout=120)
    if done.returncode != 0:
        pytest.fail(f"openvaf failed:\n{done.stdout}{done.stderr}")
    run_ngspice(CASES / "model_chop.sp", tmp_path)
    return raw.read(tmp_path / "model_chop.raw"), deck_params(CASES / "model_chop.sp")


def test_model_chop_edge_takes_its_charge_from_x(model_chop):
    # A charge q out of X moves OUT by q/gm1 A0/(1 + A0) volt-seconds in the
    # closed loop, at each edge, either way; q = qchop + dqchop (INP - vout0).
    data, p = model_chop
    t = np.real(data["time"])
    a0 = 0.45e-3 * 60e3 * 3.7e-3 * 3.4e3
    for n, level in ((1, 0.15), (2, 0.3)):
        out = np.real(raw.vec(data, f"v(out{n})"))
        charge = p["q"] + p["dq"] * (level - p["vout0"])
        for start in (1e-6, 2e-6):
            window = (t >= start) & (t <= start + 0.99e-6)
            area = np.trapezoid(out[window] - np.interp(start, t, out), t[window])
            assert area == pytest.approx(charge / 0.45e-3 * a0 / (1 + a0), rel=0.01)


def test_model_chop_flips_the_offset(model_chop):
    # +vos1 straight, -vos1 crossed: OUT steps by -2 vos1 A0/(1 + A0) as CHOP rises.
    data, p = model_chop
    t, out = np.real(data["time"]), np.real(raw.vec(data, "v(out3)"))
    a0 = 0.45e-3 * 60e3 * 3.7e-3 * 3.4e3
    for start, sign in ((1e-6, -1), (2e-6, 1)):
        step = np.interp(start + 0.99e-6, t, out) - np.interp(start, t, out)
        assert step == pytest.approx(sign * 2 * p["vos1"] * a0 / (1 + a0), rel=0.002)

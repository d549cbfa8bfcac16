"""The model bench's fits, on responses whose parameters are known, and its
netlist and deck handling on small texts."""

import math

import numpy as np
import pytest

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
.subckt isle_drive VDD VSS EN INP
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
    assert ".subckt isle_drive_probe VDD VSS EN INP FB OUT X PB PC" in probe
    assert "X1 OUT x VSS VSS" in probe and probe.rstrip().endswith(".ends isle_drive_probe")
    assert "+ FB OUT" not in probe


@pytest.mark.parametrize("broken", [NETLIST.replace("isle_drive", "other"),
                                    NETLIST.replace("+ FB OUT", "+ OUT FB"),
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

"""The chop_noise estimate: its patterns against known sums, the chopped shares
from a sign run, the devices found in both netlists, bad raw files refused,
the command run in ngspice on a follower that does not chop and on the
schematic, straight and stuck."""

import os
import re

import numpy as np
import pytest

from conftest import CASES, ROOT
from measure import chopnoise, command, raw
from measure.figures import MeasureError

N, T = chopnoise.N, chopnoise.T
SWEEP = np.logspace(0, 10, 201)  # the bench's: dec 20 from 1 Hz to 10 GHz


def lorentzians(f, corners, variance=0.25):
    """One-sided density of a sum of Lorentzians, each of this variance."""
    return sum(4 * variance / (2 * np.pi * fc) / (1 + (f / fc) ** 2) for fc in corners)


def brute(corners, sign, variance=0.25):
    """Variance of the mean of N samples with signs sign**k, from the
    autocovariance sum of the exponentials R(d T) = variance exp(-2 pi fc d T)."""
    d = np.arange(1, N)
    r = sum(variance * np.exp(-2 * np.pi * fc * d * T) for fc in corners)
    return (N * variance * len(corners) + 2 * np.sum((N - d) * float(sign) ** d * r)) / N ** 2


# ------------------------------------------------------------ the patterns


@pytest.mark.parametrize("chopped", [False, True])
def test_a_white_spectrum_gives_s_b_over_n_in_both_patterns(chopped):
    freq = np.logspace(0, 8, 161)
    s = 3e-16
    band = freq[-1] - freq[0]
    assert chopnoise.weights(freq, chopped) @ np.full(freq.size, s) == pytest.approx(s * band / N, rel=1e-3)


def test_kernels_are_one_at_their_lobes_and_their_mean_is_one_over_n():
    assert chopnoise.kernel(np.array([0.0, 1e6, 3e6]), False) == pytest.approx(1.0)
    assert chopnoise.kernel(np.array([0.5e6, 1.5e6]), True) == pytest.approx(1.0)
    f = np.linspace(0, 1 / T, 400001)[:-1]
    for chopped in (False, True):
        assert np.mean(chopnoise.kernel(f, chopped)) == pytest.approx(1 / N, rel=1e-6)


@pytest.mark.parametrize("chopped, sign", [(False, 1), (True, -1)])
def test_a_1_over_f_spectrum_against_the_autocovariance_sum(chopped, sign):
    # 1/f between 10 Hz and 100 MHz, a Lorentzian a decade; swept from 1 mHz
    # so that the band below the sweep is negligible
    corners = [10.0 ** k for k in range(1, 9)]
    freq = np.logspace(-3, 11, 281)
    got = chopnoise.weights(freq, chopped) @ lorentzians(freq, corners)
    assert got == pytest.approx(brute(corners, sign), rel=0.02)


def test_the_alternating_pattern_takes_out_low_frequencies_and_the_sum_keeps_them():
    corners = [10.0, 100.0]
    assert brute(corners, -1) < 1e-4 * brute(corners, 1)
    freq = np.logspace(-3, 11, 281)
    s = lorentzians(freq, corners)
    assert chopnoise.weights(freq, True) @ s < 1e-3 * (chopnoise.weights(freq, False) @ s)


# ------------------------------------------------------------ the estimate

def rolled(white_nv, corner=20e6):
    """A white density (nV/rtHz) through one pole, in V/rtHz on SWEEP."""
    return white_nv * 1e-9 / np.sqrt(1 + (SWEEP / corner) ** 2)


def flicker(at_1hz_nv):
    return at_1hz_nv * 1e-9 / np.sqrt(SWEEP)


def devices(pair_flicker_nv, tail_flicker_nv):
    """A pair device (inside) and a tail (outside), each white with a 1/f part."""
    pair_white, tail_white = rolled(10), rolled(4)
    pair_fl, tail_fl = flicker(pair_flicker_nv), flicker(tail_flicker_nv)
    return {"pair": (np.sqrt(pair_white ** 2 + pair_fl ** 2), pair_fl),
            "tail": (np.sqrt(tail_white ** 2 + tail_fl ** 2), tail_fl)}


def spectrum(parts):
    return np.sqrt(sum(total ** 2 for total, _ in parts.values()))


def test_white_devices_give_ratio_one_and_the_same_rms_in_both_patterns():
    parts = devices(0, 0)
    got, tail = chopnoise.conversion(SWEEP, spectrum(parts), parts, {"pair": 1.0})
    assert got["chop_ratio"] == pytest.approx(1) and got["unchop_ratio"] == pytest.approx(1)
    assert got["chopped_uv"] == pytest.approx(got["unchopped_uv"], rel=1e-3)
    # one pole: noise bandwidth pi/2 fc
    band = np.pi / 2 * 20e6
    assert got["unchopped_uv"] == pytest.approx(1e6 * np.sqrt((10e-9 ** 2 + 4e-9 ** 2) * band / N), rel=0.01)
    assert 0 < tail < chopnoise.TAIL


def test_inside_1_over_f_is_removed_by_the_alternating_pattern_but_not_by_the_sum():
    parts = devices(3000, 0)
    got, _ = chopnoise.conversion(SWEEP, spectrum(parts), parts, {"pair": 1.0})
    chopped_fl = got["chopped_uv"] ** 2 - got["chopped_white_uv"] ** 2
    unchopped_fl = got["unchopped_uv"] ** 2 - got["unchopped_white_uv"] ** 2
    assert 0 < chopped_fl < 0.01 * unchopped_fl
    assert got["chop_ratio"] < 1.05 and got["unchop_ratio"] > 3
    assert got["chopped_white_uv"] == pytest.approx(got["unchopped_white_uv"], rel=1e-3)
    # the sum's 1/f variance: K/f against |W_sum|^2 from 1 Hz, about K ln(1/(N T) / 1 Hz)
    assert 1e12 * (3000e-9) ** 2 * 5 < unchopped_fl < 1e12 * (3000e-9) ** 2 * 9
    assert got["chop_flicker_pct"] == pytest.approx(100 * chopped_fl / got["chopped_white_uv"] ** 2)
    assert got["unchop_flicker_pct"] == pytest.approx(100 * unchopped_fl / got["unchopped_white_uv"] ** 2)


def test_a_share_splits_a_device_s_noise_between_the_patterns():
    parts = devices(3000, 0)
    whole = {share: chopnoise.conversion(SWEEP, spectrum(parts), parts, {"pair": share})[0]
             for share in (0.0, 0.25, 1.0)}
    assert whole[0.0]["chopped_uv"] == pytest.approx(whole[0.0]["unchopped_uv"])
    variance = {share: got["chopped_uv"] ** 2 for share, got in whole.items()}
    assert variance[0.25] == pytest.approx(0.75 * variance[0.0] + 0.25 * variance[1.0], rel=1e-9)
    assert all(got["unchopped_uv"] == pytest.approx(whole[0.0]["unchopped_uv"]) for got in whole.values())


@pytest.mark.parametrize("straight, crossed, share", [
    (1e-3, -1e-3, 1.0), (-2e-3, 2e-3, 1.0), (1e-3, 1e-3, 0.0), (-5e-5, -5e-5, 0.0),
    (1e-3, 0.0, 0.5), (0.0, 1e-3, 0.5), (3e-3, -1e-3, 0.8), (-1e-3, 3e-3, 0.8), (0.0, 0.0, 0.0)])
def test_the_chopped_share_from_the_two_phases(straight, crossed, share):
    # (d0 - d1)^2 / (2 (d0^2 + d1^2)): 3 and -1 give 16/20
    assert chopnoise.share(straight, crossed) == pytest.approx(share)


def test_the_patterns_do_not_mix_for_an_even_count():
    # the mean of samples c + (-1)^k a of a Lorentzian noise: c^2 W_sum + a^2 W_alt
    # with no cross term, from the autocovariance sum
    corners, c, a = [1e3, 3e5], 0.6, 0.8
    d = np.arange(1, N)
    r = sum(0.25 * np.exp(-2 * np.pi * fc * d * T) for fc in corners)
    k = np.arange(N)
    gain = c + (-1.0) ** k * a
    pairs = np.array([np.sum(gain[:N - m] * gain[m:]) for m in d])
    whole = (np.sum(gain ** 2) * 0.25 * len(corners) + 2 * np.sum(pairs * r)) / N ** 2
    assert whole == pytest.approx(c * c * brute(corners, 1) + a * a * brute(corners, -1), rel=1e-9)


def test_outside_1_over_f_stays_in_the_chopped_figure():
    parts = devices(0, 3000)
    got, _ = chopnoise.conversion(SWEEP, spectrum(parts), parts, {"pair": 1.0})
    assert got["chop_ratio"] > 3
    assert got["chop_ratio"] == pytest.approx(got["unchop_ratio"], rel=1e-3)


def test_the_estimate_refuses_what_it_cannot_judge():
    parts = devices(3000, 300)
    total = spectrum(parts)
    with pytest.raises(MeasureError, match="add up"):
        chopnoise.conversion(SWEEP, total, {"pair": parts["pair"]}, {"pair": 1.0})
    with pytest.raises(MeasureError, match="not among"):
        chopnoise.conversion(SWEEP, total, parts, {"pear": 1.0})
    with pytest.raises(MeasureError, match="outside 0 to 1"):
        chopnoise.conversion(SWEEP, total, parts, {"pair": 1.5})
    with pytest.raises(MeasureError, match="1/f part"):
        chopnoise.conversion(SWEEP, total, {**parts, "pair": (parts["pair"][0], 0 * SWEEP)}, {"pair": 1.0})
    with pytest.raises(MeasureError, match="exceeds"):
        chopnoise.conversion(SWEEP, total, {**parts, "pair": (parts["pair"][0], 2 * parts["pair"][0])},
                             {"pair": 1.0})
    flat = {"pair": (np.full(SWEEP.size, 1e-8), None)}
    with pytest.raises(MeasureError, match="rolled off"):
        chopnoise.conversion(SWEEP, flat["pair"][0], flat, {"pair": 1.0})
    short = SWEEP[SWEEP <= 1e7]
    with pytest.raises(MeasureError, match="sweep ends"):
        chopnoise.weights(short, True)


# ------------------------------------------------------------ devices in netlists

BENCH = command.bench("chop_noise")

SCHEMATIC = """* isle_drive
.subckt isle_stage1 VDD VSS PB G1 G2 A B M CS
xmt  CS PB VDD VDD sg13_lv_pmos w=50u l=0.5u ng=10
xm1  A  G1  CS VDD sg13_lv_pmos w=100u l=1u ng=10
xm2  B  G2  CS VDD sg13_lv_pmos w=100u l=1u ng=10
xm3  B  M   VSS VSS sg13_lv_nmos w=21u l=1.5u ng=3
xm4  A  M   VSS VSS sg13_lv_nmos w=21u l=1.5u ng=3
.ends isle_stage1
.subckt isle_chop G1 G2 A B X M INP FB PH PHB VSS
xs1 INP PH  G1 VSS sg13_lv_nmos w=24u l=0.13u ng=8
xs6 B   PH  M  VSS sg13_lv_nmos w=4u l=0.13u ng=2
.ends isle_chop
.subckt isle_comp X OUT VSS
xrz X C VSS rppd w=2u l=8.25u b=0
xcc C OUT cap_cmim w=27u l=27u
.ends isle_comp
.subckt isle_drive VDD VSS EN CHOP INP FB OUT
xchop  G1 G2 A B X M INP FB PH PHB VSS isle_chop
xs1    VDD VSS PB G1 G2 A B M CS isle_stage1
xcomp  X OUT VSS isle_comp
.ends isle_drive
"""


def flat():
    return (CASES / "chop_noise_flat.sp").read_text()


def test_the_schematic_s_devices_and_their_nets():
    found = command.devices(BENCH, SCHEMATIC)
    paths = {device[0]: device for device in found}
    assert {"xren", "xrch", "xrin", "xcl", "xdut.xchop.xs1", "xdut.xchop.xs6", "xdut.xs1.xmt", "xdut.xs1.xm1",
            "xdut.xs1.xm2", "xdut.xs1.xm3", "xdut.xs1.xm4", "xdut.xcomp.xrz", "xdut.xcomp.xcc"} == set(paths)
    assert paths["xdut.xs1.xm1"][3] == ("xdut.a", "xdut.g1", "xdut.cs", "vdd")
    assert paths["xdut.xchop.xs1"][3] == ("inp", "xdut.ph", "xdut.g1", "0")
    assert paths["xdut.xcomp.xrz"][3] is None
    assert command.noise_vectors(paths["xdut.xs1.xm1"])[:2] == (
        "onoise_n.xdut.xs1.xm1.nsg13_lv_pmos", "onoise_n.xdut.xs1.xm1.nsg13_lv_pmos_flicker")
    assert command.noise_vectors(paths["xdut.xcomp.xrz"]) == (
        "onoise_n.xdut.xcomp.xrz.nr1", "onoise_n.xdut.xcomp.xrz.nr1_flicker",
        'let onoise_n.xdut.xcomp.xrz.nr1_flicker = "onoise_n.xdut.xcomp.xrz.nr1_body 1/f noise"')
    assert command.noise_vectors(paths["xcl"])[:2] == ("onoise_r.xcl.r1", "onoise_r.xcl.r1_1overf")


def test_fingers_of_one_device_are_grouped_and_the_rest_are_not():
    found = command.devices(BENCH, flat())
    groups = [[path for path, _ in group] for group in command.fingers(found)]
    # X2 and X6: one sink drawn with drain and source either way round
    assert groups == [["xdut.x0"], ["xdut.x1"], ["xdut.x2", "xdut.x6"], ["xdut.x3"], ["xdut.x7"], ["xdut.x8"]]
    assert all(inner == "nsg13_lv_nmos" for group in command.fingers(found) for _, inner in group)
    paths = {device[0]: device for device in found}
    assert command.noise_vectors(paths["xdut.rfloat0"]) == ("onoise_r.xdut.rfloat0", None, None)
    assert "xdut.c0" not in paths


def test_an_unknown_device_fails():
    with pytest.raises(MeasureError, match="d0"):
        command.devices(BENCH, flat().replace("C1 g1 VSS 2f", "D0 VSS g1 dantenna l=1u w=1u"))
    with pytest.raises(MeasureError, match="sg13_hv_nmos"):
        command.devices(BENCH, flat().replace("X7 VSS g2 VSS VSS sg13_lv_nmos", "X7 VSS g2 VSS VSS sg13_hv_nmos"))


def test_the_write_line_gains_every_devices_vectors(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.2\n")
    found = command.devices(BENCH, flat())
    lines = command.compose_noise(BENCH, header, "cells.spice", found, chop=1).splitlines()
    write = [line for line in lines if line.strip().startswith("write chop_noise_")]
    assert len(write) == 1
    words = write[0].split()
    assert words[2] == "onoise_spectrum"
    assert "onoise_n.xdut.x1.nsg13_lv_nmos_flicker" in words and "onoise_r.xdut.rfloat0" in words
    assert len(words) == 3 + sum(1 + bool(command.noise_vectors(d)[1]) for d in found)
    let = lines.index('  let onoise_n.xdut.x4.nr1_flicker = "onoise_n.xdut.x4.nr1_body 1/f noise"')
    assert let < lines.index(write[0])
    assert [line for line in lines if line.startswith(".param chop")] == [".param chop = 1"]


# ------------------------------------------------------------ the sign run

SIGN = command.bench("chop_sign")


def test_the_sign_deck_writes_one_operating_point_then_shifts_each_device(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.2\n")
    first = command.compose_sign(SIGN, header, "cells.spice", 1, 0.3).splitlines()
    assert ".param chop = 1" in first and ".param level = 0.3" in first
    assert first[first.index("op") + 1] == "write chop_sign.raw"
    groups = command.fingers(command.devices(BENCH, flat()))
    lines = command.compose_sign(SIGN, header, "cells.spice", 0, 0.15, groups, {"out": 0.2, "xdut.g1": 0.5})
    lines = lines.splitlines()
    assert lines.index(".nodeset v(xdut.g1)=0.5") < lines.index(".control")
    assert [line for line in lines if line.startswith("echo")] == [f"echo shift {k}" for k in range(7)]
    shifted = [line for line in lines if line.startswith("alter") and not line.endswith("= 0")]
    assert shifted == [f"alter @n.xdut.{name}.nsg13_lv_nmos[delvto] = 0.001" for name in
                       ("x0", "x1", "x2", "x6", "x3", "x7", "x8")]
    # each shift is taken back before the next
    assert len([line for line in lines if line.startswith("alter") and line.endswith("= 0")]) == 7
    assert command.SIGN_MARK not in lines


def test_the_sign_log_is_read_in_order_and_a_missing_point_fails():
    log = "Note: gmin\nshift 0\nv(out) = 2.2e-01\nshift 1\nDoing analysis\nv(out) = 2.21e-01\n"
    assert command.shifted(log, 1) == [0.22, 0.221]
    with pytest.raises(MeasureError, match="1 of its 3"):
        command.shifted("shift 0\nv(out) = 1\nshift 1\n", 2)
    with pytest.raises(MeasureError, match="out of order"):
        command.shifted("shift 0\nv(out) = 1\nshift 2\nv(out) = 1\n", 2)
    with pytest.raises(MeasureError, match="out of order"):
        command.shifted("shift 0\nshift 1\nv(out) = 1\n", 1)


def test_shares_from_the_changes_and_a_run_in_which_nothing_moved():
    groups = [[("xdut.a", "n")], [("xdut.b", "n"), ("xdut.c", "n")], [("xdut.d", "n")]]
    got = command.shares(groups, [1e-3, 4e-5, 5e-8], [-1e-3, 4e-5, -5e-8])
    assert got == {"xdut.a": 1.0, "xdut.b": 0.0, "xdut.c": 0.0, "xdut.d": 0.0}
    assert [name for name, _ in command.classes(groups, [1e-3, 4e-5, 5e-8], [-1e-3, 4e-5, -5e-8])] == [
        "chopped", "not chopped", "no effect"]
    with pytest.raises(MeasureError, match="no threshold shift"):
        command.shares(groups, [5e-8, 0, 0], [-5e-8, 0, 0])
    # 3 and -1: share 0.8, neither class
    with pytest.raises(MeasureError, match="xdut.b cannot be classed"):
        command.shares(groups, [1e-3, 3e-4, 0], [-1e-3, -1e-4, 0])


# ------------------------------------------------------------ raw files

def write_raw(path, names, columns):
    """A binary raw file as ngspice writes a noise plot."""
    head = ["Title: * chop_noise", "Date: today", "Plotname: Noise Spectral Density Curves", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {len(columns[0])}", "Variables:"]
    head += [f"\t{k}\t{name}\t{'frequency' if k == 0 else 'voltage-density'}" for k, name in enumerate(names)]
    data = np.column_stack(columns).astype("<f8")
    path.write_bytes(("\n".join(head) + "\nBinary:\n").encode() + data.tobytes())


def one_device_raw(path, extra=()):
    """A flat netlist's every device in a raw file: the tail of them white and
    tiny, xdut.x1 (inside) with 1/f."""
    found = command.devices(BENCH, flat())
    names, columns = ["frequency", "onoise_spectrum"], [SWEEP, None]
    power = 0
    for device in found:
        total, fl, _ = command.noise_vectors(device)
        white = rolled(10 if device[0] == "xdut.x1" else 0.01)
        part = flicker(1000) if device[0] == "xdut.x1" else 0 * SWEEP
        names.append(total)
        columns.append(np.sqrt(white ** 2 + part ** 2))
        power = power + columns[-1] ** 2
        if fl:
            names.append(fl)
            columns.append(part)
    for name in extra:
        names.append(name)
        columns.append(rolled(0.01))
    columns[1] = np.sqrt(power)
    write_raw(path, names, columns)
    return found


def test_a_whole_raw_file_is_read_and_judged(tmp_path):
    found = one_device_raw(tmp_path / "chop_noise_1.raw")
    freq, total, parts = command.spectra(tmp_path / "chop_noise_1.raw", found)
    got, _ = chopnoise.conversion(freq, total, parts, {"xdut.x1": 1.0})
    assert got["chop_ratio"] < 1.01 and got["unchop_ratio"] > 2


def test_a_vector_of_no_device_fails(tmp_path):
    found = one_device_raw(tmp_path / "chop_noise_1.raw", extra=["onoise_n.xdut.x99.nsg13_lv_nmos"])
    with pytest.raises(MeasureError, match="x99"):
        command.spectra(tmp_path / "chop_noise_1.raw", found)


def test_a_missing_vector_fails(tmp_path):
    found = one_device_raw(tmp_path / "chop_noise_1.raw")
    extra = found + [("xdut.x42", "mos", "nsg13_lv_nmos", "xdut.vss")]
    with pytest.raises(MeasureError, match="x42"):
        command.spectra(tmp_path / "chop_noise_1.raw", extra)


def test_missing_truncated_or_garbled_raw_files_fail(tmp_path):
    path = tmp_path / "chop_noise_1.raw"
    found = one_device_raw(path)
    whole = path.read_bytes()
    with pytest.raises(raw.RawError):
        command.spectra(tmp_path / "chop_noise_2.raw", found)
    path.write_bytes(whole[:-100])
    with pytest.raises(raw.RawError, match="truncated"):
        command.spectra(path, found)
    path.write_bytes(whole.replace(b"No. Points: 201", b"No. Points: 2O1"))
    with pytest.raises(raw.RawError):
        command.spectra(path, found)
    data = np.frombuffer(whole[whole.index(b"Binary:\n") + 8:], dtype="<f8").copy()
    data[7] = np.nan
    path.write_bytes(whole[:whole.index(b"Binary:\n") + 8] + data.tobytes())
    with pytest.raises(raw.RawError, match="NaN"):
        command.spectra(path, found)


# ------------------------------------------------------------ in ngspice

def kit(tmp_path):
    """A tt header and a .spiceinit with the kit's OSDI models, in tmp_path."""
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/ngspice"
    if not os.path.isdir(pdk):
        pytest.fail(f"the IHP kit is not at {pdk}")
    header = tmp_path / "header.spice"
    header.write_text("* tt\n" + "".join(f".lib {pdk}/models/{lib}\n" for lib in (
        "cornerMOSlv.lib mos_tt", "cornerRES.lib res_typ", "cornerCAP.lib cap_typ"))
        + ".option method=gear reltol=1e-4\n.temp 27\n.param vdd=1.2\n")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n" + "".join(
        f"osdi {pdk}/osdi/{name}.osdi\n" for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar")))
    return header


def test_the_named_flicker_vectors_are_all_of_the_1_over_f_noise(tmp_path):
    # PSP names its channel's and its edge transistor's 1/f noise both
    # "flicker"; the one ngspice writes by that name, minus the rest, must
    # leave the white parts alone. r3_cmc's body 1/f noise is copied by a let.
    header = kit(tmp_path)
    deck = (CASES / "chop_noise_parts.sp").read_text().splitlines()
    command.run("\n".join(command.included(deck, header, os.devnull)) + "\n", tmp_path)
    data = raw.read(tmp_path / "chop_noise_parts.raw")
    mos = "onoise_n.xm.nsg13_lv_pmos"
    white = sum(data[name] ** 2 for name in data if name.startswith(mos + "_") and name != mos + "_flicker")
    assert data[mos + "_flicker"][0] > 10 * np.sqrt(white[0])
    assert data[mos] ** 2 - data[mos + "_flicker"] ** 2 == pytest.approx(white, rel=1e-9)
    res = sum(data[name] ** 2 for name in data if name.startswith("r_"))
    assert data["r_flicker"][0] > 0
    assert data["onoise_n.xr.nr1"] ** 2 == pytest.approx(res, rel=1e-9)


def command_values(tmp_path, monkeypatch, capsys, netlist):
    """Run the command on a netlist at tt; its printed figures, and its output."""
    header = kit(tmp_path)
    monkeypatch.setenv("HOME", str(tmp_path))  # .spiceinit for the runs in subfolders
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    command.chop_noise(tmp_path)
    out = capsys.readouterr().out
    assert "an estimate from .noise" in out
    points = re.findall(r"(?m)^INP = ([\d.]+) V point (\d):$", out)
    assert points == [("0.15", "1"), ("0.225", "2"), ("0.3", "3")]
    values = {}
    for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", out):
        values.setdefault(name, []).append(float(value))
    for name in ("chopped_uv", "chopped_white_uv", "chop_ratio", "chop_flicker_pct", "unchopped_uv",
                 "unchopped_white_uv", "unchop_ratio", "unchop_flicker_pct"):
        assert len(values[name]) == 3
    return values, out


def test_the_command_on_a_follower_that_does_not_chop(tmp_path, monkeypatch, capsys):
    # CHOP reaches no device: the sign run finds the same change in both
    # phases, so chopped and unchopped agree
    values, out = command_values(tmp_path, monkeypatch, capsys, CASES / "chop_noise_flat.sp")
    assert "sign run: each of 6 MOS (7 fingers)" in out
    follower = re.findall(r"(?m)^sign: xdut.x1 \(1 finger; d g s vdd g1 out\): straight (\S+) uV, "
                          r"crossed (\S+) uV, chopped share 0.0000, not chopped$", out)
    assert len(follower) == 3 and all(-1000 < float(a) == float(b) < -10 for a, b in follower)
    assert all(c == pytest.approx(u, rel=1e-6) for c, u in zip(values["chop_ratio"], values["unchop_ratio"]))
    assert all(0 < c == pytest.approx(u, rel=1e-6)
               for c, u in zip(values["chop_flicker_pct"], values["unchop_flicker_pct"]))


SCHEMATIC_FILES = ("isle_bias", "isle_stage1", "isle_stage2", "isle_comp", "isle_pd", "isle_chop", "isle_phase",
                   "isle_drive")


def schematic(tmp_path, stuck=False):
    text = "".join((ROOT / "ip" / f"{name}.sp").read_text() for name in SCHEMATIC_FILES)
    if stuck:
        # as the planted fault choppers_stuck: the phase generator's CHOP input on EN
        assert text.count("xphase VDD VSS EN CHOP PH PHB isle_phase") == 1
        text = text.replace("xphase VDD VSS EN CHOP PH PHB isle_phase", "xphase VDD VSS EN EN PH PHB isle_phase")
    path = tmp_path / "cells.spice"
    path.write_text(text)
    return path


def test_the_command_on_the_schematic_finds_the_pair_and_the_mirror_chopped(tmp_path, monkeypatch, capsys):
    values, out = command_values(tmp_path, monkeypatch, capsys, schematic(tmp_path))
    chopped = set(re.findall(r"(?m)^sign: (\S+) \(1 finger; .*, chopped$", out))
    assert chopped == {"xdut.xs1.xm1", "xdut.xs1.xm2", "xdut.xs1.xm3", "xdut.xs1.xm4"}
    kept = set(re.findall(r"(?m)^sign: (\S+) \(1 finger; .*, not chopped$", out))
    assert {"xdut.xs1.xmt", "xdut.xs2.xm6", "xdut.xs2.xm7", "xdut.xs2.xm7c", "xdut.xbias.xmpb"} <= kept
    quiet = set(re.findall(r"(?m)^sign: (\S+) \(1 finger; .*, no effect$", out))
    assert {f"xdut.xchop.xs{k}" for k in range(1, 9)} <= quiet
    assert all(p < 10 for p in values["chop_flicker_pct"])
    assert all(p > 300 for p in values["unchop_flicker_pct"])


def test_the_command_on_the_stuck_schematic_finds_nothing_chopped(tmp_path, monkeypatch, capsys):
    values, out = command_values(tmp_path, monkeypatch, capsys, schematic(tmp_path, stuck=True))
    assert not re.search(r"(?m), chopped$", out) and out.count("sign: 0 MOS chopped,") == 3
    assert all(p > 300 for p in values["chop_flicker_pct"])


# ------------------------------------------------------------ RC extraction

def test_an_rc_extraction_s_net_pieces_are_their_nets():
    rc = flat().replace("X1 VDD g1 OUT", "X1 VDD g1__a_12_34t0 OUT")
    assert rc != flat()
    found = command.devices(BENCH, rc)
    assert command.fingers(found) == command.fingers(command.devices(BENCH, flat()))
    assert command.net("xbias_pg__a_568_2586t3") == "xbias_pg" and command.net("xbias_st") == "xbias_st"


def test_past_most_vectors_the_write_line_runs_on_to_more_files(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.2\n")
    found = command.devices(BENCH, flat())
    monkeypatch.setattr(command, "MOST_VECTORS", 4)
    lines = command.compose_noise(BENCH, header, "cells.spice", found).splitlines()
    write = [line.split() for line in lines if line.strip().startswith("write chop_noise_")]
    assert [words[1] for words in write] == ["chop_noise_{$&point}.raw"] + [
        f"chop_noise_{{$&point}}.{k}.raw" for k in range(2, len(write) + 1)]
    assert len(write[0]) == 2 + 4 and all(len(words) <= 2 + 4 for words in write[1:])
    names = [name for words in write for name in words[2:] if name != "onoise_spectrum"]
    wanted = [name for device in found for name in command.noise_vectors(device)[:2] if name]
    assert sorted(names) == sorted(wanted)


def test_the_files_a_write_line_ran_on_to_are_read_together(tmp_path):
    found = one_device_raw(tmp_path / "whole.raw")
    whole = raw.read(tmp_path / "whole.raw")
    names = list(whole)
    write_raw(tmp_path / "chop_noise_1.raw", names[:4], [np.real(whole[n]) for n in names[:4]])
    write_raw(tmp_path / "chop_noise_1.2.raw", ["frequency"] + names[4:],
              [np.real(whole[n]) for n in ["frequency"] + names[4:]])
    freq, total, parts = command.spectra(tmp_path / "chop_noise_1.raw", found)
    assert set(parts) == {device[0] for device in found}
    write_raw(tmp_path / "chop_noise_1.2.raw", ["frequency"] + names[4:],
              [2 * np.real(whole[n]) for n in ["frequency"] + names[4:]])
    with pytest.raises(MeasureError, match="not the frequencies"):
        command.spectra(tmp_path / "chop_noise_1.raw", found)

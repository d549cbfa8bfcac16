"""The benches' posts: `python3 -m measure BENCH`, in signoff's $SIGNOFF_DIR.

Each prints its figures as `name = number`; what it cannot measure raises.
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

from . import figures, raw

# input points, in the ac benches' order
POINTS = (0.15, 0.225, 0.3)
# spread bench temperatures
TEMPS = (0, 27, 55, 85)

# devices of the headroom rules, and M7: the devices bench writes vds_NAME
# and vdss_NAME (the PSP model's Vdsat) of each
DEVICES = {"tail": "tail", "m1": "pair, X side", "m2": "pair, FB side", "m4": "mirror, X side",
           "m6": "M6", "m7": "M7", "m7c": "M7's cascode"}
# devices bench noise sources
NOISE_SOURCES = {
    "onoise_n.xrin.nr1": "source resistor, 1 kOhm",
    "onoise_n.xdut.xs1.xm1.nsg13_lv_pmos": "pair, INP side",
    "onoise_n.xdut.xs1.xm2.nsg13_lv_pmos": "pair, FB side",
    "onoise_n.xdut.xs1.xm3.nsg13_lv_nmos": "mirror, diode",
    "onoise_n.xdut.xs1.xm4.nsg13_lv_nmos": "mirror, X side",
    "onoise_n.xdut.xs1.xmt.nsg13_lv_pmos": "tail",
    "onoise_n.xdut.xs2.xm6.nsg13_lv_nmos": "M6",
    "onoise_n.xdut.xs2.xm7.nsg13_lv_pmos": "M7",
    "onoise_n.xdut.xs2.xm7c.nsg13_lv_pmos": "M7's cascode",
    "onoise_n.xdut.xbias.xmpb.nsg13_lv_pmos": "PB diode",
    "onoise_n.xdut.xcomp.xrz.nr1": "Rz",
    "onoise_n.xdut.xchop.xs1.nsg13_lv_nmos": "input chopper, INP to G1",
    "onoise_n.xdut.xchop.xs2.nsg13_lv_nmos": "input chopper, FB to G2",
    "onoise_n.xdut.xchop.xs5.nsg13_lv_nmos": "output chopper, A to X",
    "onoise_n.xdut.xchop.xs6.nsg13_lv_nmos": "output chopper, B to M",
}


def here():
    """The run folder that the bench wrote in."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("measure: SIGNOFF_DIR is not set, so there is no run to measure")
    return Path(folder)


def say(name, value):
    if not math.isfinite(value):
        raise figures.MeasureError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")


def margins(at, label):
    """Print the headroom margins in mV; `at(name)` gives a vector's value."""
    for name, device in DEVICES.items():
        margin = at(f"vds_{name}") - at(f"vdss_{name}")
        print(f"{label}, {device}: Vds - Vdsat = {1000 * margin:.1f} mV")


def op_reader(data):
    return lambda name: float(np.real(raw.vec(data, name))[0])


def loop_gain(v_run, i_run):
    """(frequency, T) from the voltage- and current-injection runs."""
    freq = np.real(raw.vec(v_run, "frequency"))
    if not np.array_equal(freq, np.real(raw.vec(i_run, "frequency"))):
        raise figures.MeasureError("the two injection runs have different frequencies")
    tv = -raw.vec(v_run, "v(pa)") / raw.vec(v_run, "v(pb)")
    ti = -raw.vec(i_run, "i(vm1)") / raw.vec(i_run, "i(vm2)")
    return freq, figures.return_ratio(tv, ti)


def stage_gains(v_run):
    """Each stage's gain at the voltage injection run's first frequency: stage 1
    from FB to X (INP is quiet, so -v(fb) is its input), stage 2 from X to OUT."""
    first = lambda name: complex(raw.vec(v_run, name)[0])
    fb, x, out = first("v(pb)"), first("v(xdut.x)"), first("v(pa)")
    if 0 in (fb, x):
        raise figures.MeasureError("a stage's input is zero in the injection run")
    return abs(x / fb), abs(out / x)


def loop(folder):
    """ugf_mhz and pm_deg at each input, and each stage's gain."""
    for n, inp in enumerate(POINTS, 1):
        v_run = raw.read(folder / f"loop_v_{n}.raw")
        f_c, pm = figures.crossing(*loop_gain(v_run, raw.read(folder / f"loop_i_{n}.raw")))
        print(f"INP = {inp} V point {n}:")
        say("ugf_mhz", f_c / 1e6)
        say("pm_deg", pm)
        # Design review C5: what the headroom rule protects, each stage's gain.
        a1, a2 = stage_gains(v_run)
        print(f"stage gains at {np.real(raw.vec(v_run, 'frequency'))[0] / 1e3:g} kHz:")
        say("stage1_gain", a1)
        say("stage2_gain", a2)


def spread(folder):
    """ugf_spread_pct, (max - min)/min of the crossing over temperature, at each input."""
    for n, inp in enumerate(POINTS, 1):
        crossings = []
        for k, celsius in enumerate(TEMPS, 1):
            f_c, _ = figures.crossing(*loop_gain(raw.read(folder / f"spread_v_{k}_{n}.raw"),
                                                 raw.read(folder / f"spread_i_{k}_{n}.raw")))
            print(f"INP {inp} V, {celsius} C: crossing {f_c / 1e6:.3f} MHz")
            crossings.append(f_c)
        say("ugf_spread_pct", figures.spread_pct(crossings))


def noise(folder):
    """vn_nv, the input-referred density at 100 kHz, at each input."""
    for n, inp in enumerate(POINTS, 1):
        spectra = raw.read(folder / f"noise_{n}.raw")
        density = figures.spot(raw.vec(spectra, "frequency"), raw.vec(spectra, "inoise_spectrum"), 1e5)
        print(f"INP = {inp} V point {n}:")
        say("vn_nv", density * 1e9)


def psrr(folder):
    """psrr_db = -20 log10 |v(out)/v(vdd)| at 1 MHz, at each input."""
    for n, inp in enumerate((0.15, 0.3), 1):
        data = raw.read(folder / f"psrr_{n}.raw")
        gain = np.abs(raw.vec(data, "v(out)") / raw.vec(data, "v(vdd)"))
        print(f"INP = {inp} V point {n}:")
        say("psrr_db", -20 * math.log10(figures.spot(raw.vec(data, "frequency"), gain, 1e6)))


def devices(folder):
    """Each headroom margin, gm1/(2 pi Cc) and each device's share of the
    output noise power at 100 kHz (design review F1, F3, F6, F7, C4)."""
    for n, inp in enumerate(POINTS, 1):
        at = op_reader(raw.read(folder / f"devices_op_{n}.raw"))
        print(f"INP = {inp} V point {n}:")
        margins(at, f"INP {inp} V")
        # F3: gm1/(2 pi Cc) at this operating point, beside the loop bench's crossing.
        say("gm1_2pi_cc_mhz", at("gm1") / (2 * math.pi * at("cc")) / 1e6)
        spectra = raw.read(folder / f"devices_noise_{n}.raw")
        shares = figures.noise_shares(raw.vec(spectra, "frequency"), raw.vec(spectra, "onoise_spectrum"),
                                      {name: raw.vec(spectra, name) for name in NOISE_SOURCES}, 1e5)
        for name, share in sorted(shares.items(), key=lambda item: -item[1]):
            print(f"INP {inp} V, share of the output noise power at 100 kHz: {NOISE_SOURCES[name]} {100 * share:.1f} %")


def transient(folder, name):
    data = raw.read(folder / f"{name}.raw")
    t = raw.vec(data, "time")
    return data, t, lambda vector, when: figures.final_value(t, np.real(raw.vec(data, vector)), when)


def settle(folder):
    """rise_ns and fall_ns to 0.1 % of the step; for the log, PB's excursion
    after each edge (design review F8: under 1 mV) and the settling into
    2.2 pF (C1)."""
    data, t, at = transient(folder, "settle")
    out, pb = raw.vec(data, "v(out)"), raw.vec(data, "v(xdut.pb)")
    heavier = raw.vec(data, "v(out2)")
    band = 0.001 * 0.15  # 0.1 % of the 0.15 V step
    for edge, start, end in (("rise", 1.2e-6, 1.8e-6), ("fall", 1.8e-6, 2.4e-6)):
        mid = start + 0.5e-9  # the source edge's midpoint (1 ns edges)
        ns = figures.settling(t, out, mid, end, band) * 1e9
        say(f"{edge}_ns", ns)
        window = (t >= start) & (t <= end)
        kick = np.max(np.abs(pb[window] - at("v(xdut.pb)", start)))
        print(f"PB excursion after the {edge}: {kick * 1e3:.3f} mV")
        ns2 = figures.settling(t, heavier, mid, end, band) * 1e9
        print(f"{edge} into a 10 % larger load (2.2 pF): {ns2:.3f} ns, {ns2 / ns - 1:+.1%} on 2 pF's")


def started(t, out, target, start):
    """The time from `start` to the last exit of +-0.1 % of the output's final
    value; a run whose output ends more than 10 mV from `target` (the input)
    never did its job, and gives the whole window, with a note."""
    final = figures.final_value(t, out, t[-1])
    if abs(final - target) > 0.01:
        print(f"not settled within the run: OUT {final:.4f} V against INP {target:.4f} V at its end")
        return t[-1] - start
    return figures.settling(t, out, start, t[-1], 0.001 * abs(final))


# the wake bench's second EN edge, midpoint
WAKE_AT = 3.0005e-6


def wake(folder):
    """wake_ns of the second wake, from EN's source edge midpoint, bias start-up
    included; wake_peak_v, OUT's largest value from that edge to the run's end,
    and wake_overshoot_mv, its height over OUT's final value."""
    data, t, at = transient(folder, "wake")
    out = np.real(raw.vec(data, "v(out)"))
    say("wake_ns", started(t, out, at("v(inpx)", t[-1]), WAKE_AT) * 1e9)
    after = t >= WAKE_AT
    if np.count_nonzero(after) < 10:
        raise figures.MeasureError(f"fewer than 10 samples after EN's edge at {WAKE_AT:g}")
    peak = float(np.max(out[after]))
    say("wake_peak_v", peak)
    say("wake_overshoot_mv", (peak - at("v(out)", t[-1])) * 1e3)


def average(t, i, start, end):
    window = (t >= start) & (t <= end)
    if np.count_nonzero(window) < 10:
        raise figures.MeasureError(f"fewer than 10 samples in [{start:g}, {end:g}]")
    return np.trapezoid(i[window], t[window]) / (t[window][-1] - t[window][0])


def supply(folder):
    data, t, _ = transient(folder, "supply")
    drawn = -raw.vec(data, "i(vdd)")  # the source's current flows out of its + node
    say("idd_on_ua", average(t, drawn, 1.5e-6, 2.0e-6) * 1e6)
    say("idd_off_ua", average(t, drawn, 4.0e-6, 5.0e-6) * 1e6)


# function bench checkpoints (s): the end of each enabled segment (just
# before the next event) and of each sleep
TRACKED = (1.2e-6, 1.6e-6, 2.0e-6, 2.4e-6, 5.4e-6, 8.0e-6, 9.4e-6)
ASLEEP = (4.4e-6, 7.0e-6)


def function(folder):
    _, t, at = transient(folder, "function")
    errors = []
    for when in TRACKED:
        when = min(when - 1e-9, t[-1])
        errors.append(abs(at("v(out)", when) - at("v(inpx)", when)))
        print(f"at {when * 1e6:.3f} us: INP {at('v(inpx)', when):.4f} V, OUT {at('v(out)', when):.4f} V")
    say("track_err_mv", max(errors) * 1e3)
    say("sleep_out_mv", max(abs(at("v(out)", when - 1e-9)) for when in ASLEEP) * 1e3)
    # systematic offset and gain error, settled, from the 0.15 and 0.3 V
    # levels (1.2 and 1.6 us), in the run's CHOP phase
    low, high = (at("v(out)", when - 1e-9) - at("v(inpx)", when - 1e-9) for when in TRACKED[:2])
    say("offset_015_mv", low * 1e3)
    say("offset_03_mv", high * 1e3)
    say("gain_err_pct", (high - low) / 0.15 * 100)


# start-up pull-down (xms) and MB1 by schematic name; measure.command finds
# them in an extraction, which renames them
KICK = ("@n.xdut.xbias.xms.nsg13_lv_nmos[ids]",)
BRANCH = ("@n.xdut.xbias.xmb1.nsg13_lv_pmos[ids]",)


def release_pct(at, when, kick=KICK, branch=BRANCH):
    """The start-up branch's current (the sum over the pieces of xms) at `when`
    as a percentage of the beta multiplier's MB1 branch; `at(vector, when)`
    gives a vector's value."""
    kicked = abs(sum(at(f"i({name})", when) for name in kick))
    carried = abs(sum(at(f"i({name})", when) for name in branch))
    if carried <= 0:
        raise figures.MeasureError(f"the beta multiplier carries no current at {when * 1e6:g} us")
    return 100 * kicked / carried


def startup(folder, kick=KICK, branch=BRANCH):
    data, t, at = transient(folder, "startup")
    out = np.real(raw.vec(data, "v(out)"))
    say("start_ns", started(t, out, at("v(inpx)", t[-1]), 0.0) * 1e9)
    say("kick_pct", release_pct(at, 2e-6, kick, branch))


def ramp_end(t, vdd):
    """The end of a supply ramp: the first instant at which vdd reaches its
    final value (its last sample) within 1 ppm. Raises if vdd does not rise
    to a positive final value, reaches it only at the run's last sample, or
    leaves it again by more than 1 mV."""
    t, vdd = np.asarray(t, dtype=float), np.real(np.asarray(vdd))
    final = vdd[-1]
    if not final > 0 or vdd[0] >= final:
        raise figures.MeasureError(f"the supply does not ramp up (from {vdd[0]:g} V to {final:g} V)")
    k = int(np.argmax(vdd >= final * (1 - 1e-6)))
    if k == len(t) - 1:
        raise figures.MeasureError("the supply reaches its final value only at the run's end")
    if np.max(np.abs(vdd[k:] - final)) > 1e-3:
        raise figures.MeasureError("the supply moves by more than 1 mV after the ramp's end")
    return float(t[k])


def entered(t, v, band):
    """The first sample from which v stays within +-band of its final value
    (its last sample) to the end of the run."""
    v = np.real(np.asarray(v))
    outside = np.flatnonzero(np.abs(v - v[-1]) > band)
    return float(t[0] if outside.size == 0 else t[outside[-1] + 1])


def startup_slow(folder, kick=KICK, branch=BRANCH):
    data, t, at = transient(folder, "startup_slow")
    vdd, out = np.real(raw.vec(data, "v(vdd)")), np.real(raw.vec(data, "v(out)"))
    end = ramp_end(t, vdd)
    if t[-1] < end + 2.5e-6:
        raise figures.MeasureError(f"the run ends {(t[-1] - end) * 1e6:.3g} us after the ramp, short of 2.5 us")
    say("ramp_us", end * 1e6)
    say("start_ns", started(t, out, at("v(inpx)", t[-1]), end) * 1e9)
    say("kick_pct", release_pct(at, end + 2e-6, kick, branch))
    say("settled_vdd_v", float(np.interp(entered(t, out, 0.001 * abs(out[-1])), t, vdd)))


def offset(folder):
    data, t, _ = transient(folder, "offset")
    # against the source: no dc current flows in the 1 kOhm
    error = raw.vec(data, "v(out)") - raw.vec(data, "v(inpx)")
    say("offset_mv", average(t, error, 1.4e-6, 1.5e-6) * 1e3)


# chop bench: CHOP's source edges and each window's end; the buffers' inputs
CHOP_EDGES = (("rise", 1.2e-6, 1.8e-6), ("fall", 1.8e-6, 2.4e-6))
CHOP_INPUTS = (0.15, 0.3)
# a rise and a fall every 2 us: 1 M flips/s
CHOP_PAIR_RATE = 0.5e6


def crossing_time(t, v, level, start, end, rising):
    """The first instant in [start, end] at which v crosses level upwards
    (rising) or downwards, interpolated linearly between samples."""
    t, v = np.asarray(t, dtype=float), np.real(np.asarray(v))
    k = np.flatnonzero((t >= start) & (t <= end))
    if k.size < 2:
        raise figures.MeasureError(f"fewer than two samples in [{start:g}, {end:g}]")
    above = v[k] > level
    if above[0] == rising:
        raise figures.MeasureError(f"already {'above' if rising else 'below'} {level:g} at {start:g}")
    flips = np.flatnonzero(above[1:] != above[:-1])
    if flips.size == 0:
        raise figures.MeasureError(f"no crossing of {level:g} in [{start:g}, {end:g}]")
    i = k[flips[0]]
    return float(t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i]))


def edge_charge(t, i, start, end):
    """The charge (C) that the current i carries in [start, end], less i(start)
    times the window (the leakage before the edge); i linear between samples,
    with points added at start and end."""
    t, i = np.asarray(t, dtype=float), np.real(np.asarray(i))
    if np.count_nonzero((t >= start) & (t <= end)) < 2:
        raise figures.MeasureError(f"fewer than two samples in [{start:g}, {end:g}]")
    if not t[0] <= start < end <= t[-1]:
        raise figures.MeasureError(f"window [{start:g}, {end:g}] not inside [{t[0]:g}, {t[-1]:g}]")
    inside = (t > start) & (t < end)
    tw = np.concatenate(([start], t[inside], [end]))
    iw = np.concatenate(([np.interp(start, t, i)], i[inside], [np.interp(end, t, i)]))
    return float(np.trapezoid(iw - iw[0], tw))


def chop(folder):
    """gap_ns between the phases at each CHOP edge; chop_settle_ns to 0.1 % of
    OUT at each edge and input, with the edge's kicks of OUT and INP and OUT's
    step; inp_charge_fc, the charge each edge draws out of INP through its
    source, and inp_current_na, their average at 1 M flips/s."""
    data, t, at = transient(folder, "chop")
    half = at("v(vdd)", t[-1]) / 2
    ph, phb = raw.vec(data, "v(xdut1.ph)"), raw.vec(data, "v(xdut1.phb)")
    # Break before make: at CHOP's rise PH falls first, at its fall PHB does.
    for edge, start, end in CHOP_EDGES:
        off, on = (ph, phb) if edge == "rise" else (phb, ph)
        gap = crossing_time(t, on, half, start, end, True) - crossing_time(t, off, half, start, end, False)
        print(f"CHOP {edge}:")
        say("gap_ns", gap * 1e9)
    for n, level in enumerate(CHOP_INPUTS, 1):
        out, inp = np.real(raw.vec(data, f"v(out{n})")), np.real(raw.vec(data, f"v(inp{n})"))
        # ngspice's i(vinpN) flows from INP through the 1 kOhm into the source's + node
        source = np.real(raw.vec(data, f"i(vinp{n})"))
        print(f"INP = {level} V point {n}:")
        charges = []
        for edge, start, end in CHOP_EDGES:
            mid = start + 0.5e-9
            before = at(f"v(out{n})", start)
            band = 0.001 * abs(at(f"v(out{n})", end))
            say("chop_settle_ns", figures.settling(t, out, mid, end, band) * 1e9)
            window = (t >= start) & (t <= end)
            print(f"CHOP {edge}: OUT kick {np.max(np.abs(out[window] - before)) * 1e3:.3f} mV, "
                  f"INP kick {np.max(np.abs(inp[window] - at(f'v(inp{n})', start))) * 1e3:.3f} mV, "
                  f"OUT step {(at(f'v(out{n})', end) - before) * 1e3:.4f} mV")
            charges.append(edge_charge(t, source, start, end))
            print(f"INP charge at the CHOP {edge}, less the leakage before it, positive out of INP into the source:")
            say("inp_charge_fc", charges[-1] * 1e15)
        print("INP current at 1 M flips/s from the rise's and the fall's charges, positive out of INP:")
        say("inp_current_na", sum(charges) * CHOP_PAIR_RATE * 1e9)


def chop_offset(folder):
    data, t, _ = transient(folder, "chop_offset")
    error = raw.vec(data, "v(out)") - raw.vec(data, "v(inpx)")
    straight, crossed = average(t, error, 0.9e-6, 1.0e-6), average(t, error, 1.9e-6, 2.0e-6)
    say("offset0_mv", straight * 1e3)
    say("offset1_mv", crossed * 1e3)
    # what the ADC's average of a pair keeps
    say("pair_mv", (straight + crossed) / 2 * 1e3)


def chop_edges(t, v, level):
    """Every crossing of level by v as (time, rising), interpolated linearly."""
    t, v = np.asarray(t, dtype=float), np.real(np.asarray(v))
    above = v > level
    k = np.flatnonzero(above[1:] != above[:-1])
    times = t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])
    return [(float(when), bool(above[i + 1])) for when, i in zip(times, k)]


def chop_pulse(folder):
    """For each CHOP pulse (from CHOP's source: each rise followed by a fall),
    whether PH fell and PHB rose through vdd/2 (ph_flipped, phb_flipped, both
    pulse_flipped), OUT's largest excursion from its level at the rise
    (pulse_kick_mv) and its settling to 0.1 % from the rise (pulse_settle_ns);
    for the last rise, held to the run's end, step_kick_mv and step_settle_ns."""
    data, t, at = transient(folder, "chop_pulse")
    half = at("v(vdd)", t[-1]) / 2
    out = np.real(raw.vec(data, "v(out)"))
    ph, phb = np.real(raw.vec(data, "v(xdut.ph)")), np.real(raw.vec(data, "v(xdut.phb)"))
    edges = chop_edges(t, raw.vec(data, "v(chopx)"), half)
    pulses = len(edges) // 2
    if pulses == 0 or [rising for _, rising in edges] != [True, False] * pulses + [True]:
        raise figures.MeasureError("CHOP's source is not pulses up and back, then one step up")
    rises, falls = [when for when, _ in edges[::2]], [when for when, _ in edges[1::2]]
    # each window ends just before the next source edge begins
    ends = [when - 1e-9 for when in rises[1:]] + [t[-1]]

    def phases(when):
        """+1 straight (PH high, PHB low), -1 crossed, 0 neither."""
        p, q = at("v(xdut.ph)", when), at("v(xdut.phb)", when)
        return 1 if p > half > q else -1 if q > half > p else 0

    def kick_and_settling(rise, end):
        if phases(rise) != 1:
            raise figures.MeasureError(f"the phases are not straight at CHOP's rise at {rise:g}")
        window = (t >= rise) & (t <= end)
        kick = float(np.max(np.abs(out[window] - at("v(out)", rise))))
        return window, kick, figures.settling(t, out, rise, end, 0.001 * abs(at("v(out)", end)))

    kicks = []
    for rise, fall, end in zip(rises, falls, ends):
        window, kick, settle = kick_and_settling(rise, end)
        if phases(end) != 1:
            raise figures.MeasureError(f"the phases are not straight again at {end:g}, after CHOP's pulse at {rise:g}")
        ph_flipped, phb_flipped = bool(np.any(ph[window] < half)), bool(np.any(phb[window] > half))
        print(f"CHOP pulse {(fall - rise) * 1e9:.3g} ns: PH down to {np.min(ph[window]):.3f} V, "
              f"PHB up to {np.max(phb[window]):.3f} V")
        say("ph_flipped", int(ph_flipped))
        say("phb_flipped", int(phb_flipped))
        say("pulse_flipped", int(ph_flipped and phb_flipped))
        say("pulse_kick_mv", kick * 1e3)
        say("pulse_settle_ns", settle * 1e9)
        kicks.append(kick)
    _, step_kick, settle = kick_and_settling(rises[-1], ends[-1])
    if phases(ends[-1]) != -1:
        raise figures.MeasureError("the clean CHOP step does not leave the phases crossed")
    print("CHOP step, up and held:")
    say("step_kick_mv", step_kick * 1e3)
    say("step_settle_ns", settle * 1e9)
    if step_kick <= 0:
        raise figures.MeasureError("the clean CHOP step does not move OUT")
    print("each pulse's kick over the step's: " + ", ".join(
        f"{(fall - rise) * 1e9:.3g} ns {kick / step_kick:.2f}" for rise, fall, kick in zip(rises, falls, kicks)))


POSTS = {f.__name__: f for f in (loop, spread, noise, psrr, devices, settle, wake, supply, function, startup,
                                 startup_slow, offset, chop, chop_offset, chop_pulse)}


def main(argv):
    if len(argv) != 1 or argv[0] not in POSTS:
        raise SystemExit(f"usage: python3 -m measure {{{'|'.join(POSTS)}}}")
    POSTS[argv[0]](here())


if __name__ == "__main__":
    main(sys.argv[1:])

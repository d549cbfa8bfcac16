"""The model bench: isle_drive_va fitted to the transistors at one corner.

Run by signoff as a command bench, once a corner: `python3 model/fit.py`.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure import figures, raw  # noqa: E402
from measure.__main__ import CHOP_EDGES, CHOP_INPUTS, crossing_time, loop_gain, started  # noqa: E402

INP = 0.225  # the middle of the input range
# The chop deck's edge whose OUT kicks, one at each INP level, qchop and
# dqchop are fitted to.
KICK_EDGE = "rise"
# The settle deck's edges: (name, source edge start, end of its window).
EDGES = (("rise", 1.2e-6, 1.8e-6), ("fall", 1.8e-6, 2.4e-6))
BAND = 0.001 * 0.15
# the wake deck's second wake: EN's source edge midpoint
WAKE_AT = 3.0005e-6


class FitError(ValueError):
    """A simulation or a fit that did not give its figure."""


# ---------------------------------------------------------------- fitting

def stage1_response(freq, gm, fpm, fpt, fpe):
    """The current taken out of X for 1 V at INP and for 1 V at FB (X held),
    without the gate-drain feed-throughs, as the model's stage 1 gives them:
    the differential part gm (1 + H)/2 and the common-mode part
    gm (1 - H)(1 - L)/2, both delayed by E, with H, L and E the mirror's,
    the tail node's and the excess-phase poles."""
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    h, l, e = (1 / (1 + s / (2 * np.pi * f)) for f in (fpm, fpt, fpe))
    common = gm * e * (1 - h) * (1 - l) / 2
    return gm * e * (1 + h) / 2 + common, -gm * e * (1 + h) / 2 + common, h


def stage1_fit(freq, a, b, gm):
    """fpm, fpt, fpe (Hz) and the gate-drain feed-throughs cgd1 (INP to X)
    and cgd2 (FB into the mirror) from a and b, the currents taken out of X
    for 1 V at INP and at FB: a = A - s cgd1, b = B + s cgd2 H. The poles
    are searched on a log grid, then refined one at a time; the two
    capacitances are linear given the poles. Each point is weighed by 1/|a|
    or 1/|b|."""
    freq = np.asarray(freq, dtype=float)
    a, b = np.asarray(a, dtype=complex), np.asarray(b, dtype=complex)
    s = 2j * np.pi * freq
    zero = np.zeros_like(s)

    def solve(poles):
        ma, mb, h = stage1_response(freq, gm, *poles)
        cols = np.stack([np.concatenate([-s / np.abs(a), zero]), np.concatenate([zero, s * h / np.abs(b)])], 1)
        rest = np.concatenate([(a - ma) / np.abs(a), (b - mb) / np.abs(b)])
        m, r = np.concatenate([cols.real, cols.imag]), np.concatenate([rest.real, rest.imag])
        c, *_ = np.linalg.lstsq(m, r, rcond=None)
        err = m @ c - r
        return float(err @ err), c

    lo, hi = math.log10(freq[0]) + 3, math.log10(freq[-1]) + 1
    grid = np.arange(lo, hi + 1e-9, 0.1)
    best = min(((solve(10 ** np.array(p))[0], p) for p in
                ((x, y, z) for x in grid for y in grid for z in grid if x <= y and x <= z)))[1]
    logs = list(best)
    for _ in range(12):
        for k in range(3):
            def cost(v, k=k):
                trial = list(logs)
                trial[k] = v
                return solve(10 ** np.array(trial))[0]
            logs[k] = _golden(cost, logs[k] - 0.1, logs[k] + 0.1, 25)
    poles = 10 ** np.array(logs)
    err, (cgd1, cgd2) = solve(poles)
    if not all(freq[0] < p < 10 * freq[-1] for p in poles):
        raise FitError(f"a stage-1 pole lies outside the simulated range: {poles} Hz")
    if cgd1 < 0 or cgd2 < 0:
        raise FitError(f"the stage-1 fit gives negative gate-drain capacitance: {cgd1:.3g}, {cgd2:.3g} F")
    print(f"stage 1 fit: residual {math.sqrt(err / (4 * len(freq))):.4f} (rms, relative)")
    return (*poles, cgd1, cgd2)


def miller_fit(freq, y):
    """Cc, Rz and Cxo from the admittance y(f) between OUT and X (X held):
    y = jw Cc/(1 + jw Rz Cc) + jw Cxo. The time constant Rz Cc is searched;
    Cc and Cxo are linear given it. Weighted by 1/|y|."""
    w = 2 * np.pi * np.asarray(freq, dtype=float)
    y = np.asarray(y, dtype=complex)

    def solve(tau):
        cols = np.stack([1j * w / (1 + 1j * w * tau), 1j * w]) / np.abs(y)
        a = np.concatenate([cols.real, cols.imag], axis=1).T
        b = np.concatenate([(y / np.abs(y)).real, (y / np.abs(y)).imag])
        coef, *_ = np.linalg.lstsq(a, b, rcond=None)
        err = a @ coef - b
        return float(err @ err), coef

    grid = np.logspace(-13, -7, 241)
    best = grid[int(np.argmin([solve(t)[0] for t in grid]))]
    tau = 10 ** _golden(lambda lt: solve(10 ** lt)[0], math.log10(best) - 0.03, math.log10(best) + 0.03)
    cc, cxo = solve(tau)[1]
    if cc <= 0 or cxo < 0:
        raise FitError(f"the Miller branch fit gives Cc = {cc:.3g} F, Cxo = {cxo:.3g} F")
    return cc, tau / cc, cxo


def _golden(f, a, b, steps=60):
    """The minimum of f on [a, b] by golden-section search."""
    r = (math.sqrt(5) - 1) / 2
    c, d = b - r * (b - a), a + r * (b - a)
    for _ in range(steps):
        if f(c) < f(d):
            b, d = d, c
            c = b - r * (b - a)
        else:
            a, c = c, d
            d = a + r * (b - a)
    return (a + b) / 2


def stage2_current(x, ic6, gm6, i7):
    """The model's stage-2 current into OUT (A) for X moved x (V) from the
    fitted point, before the i6max limit: i7 less M6's EKV current
    i7 (F(u6 + a x)/F(u6))^2, F(u) = ln(1 + e^u), F(u6)^2 = ic6 (its
    inversion coefficient there), a such that the slope at x = 0 is gm6."""
    root = math.sqrt(ic6)
    u6 = math.log(math.expm1(root))
    a = gm6 * root / (2 * i7 * -math.expm1(-root))
    return i7 - i7 * (np.logaddexp(0, u6 + a * np.asarray(x, dtype=float)) / root) ** 2


def stage2_fit(x, i, gm6, i7, span=0.1):
    """ic6, M6's inversion coefficient, from stage 2's dc current into OUT,
    i(x) (0 at x = 0), for X moved x from the fitted point: relative least
    squares over |x| <= span (each point weighed by 1/(|i| + i7/10)),
    searched on a log grid from 0.01 to 100, then refined. A best value at
    the grid's edge or an rms misfit above 5 % is refused."""
    x, i = figures._vectors(x, i)
    band = np.abs(x) <= span
    if np.count_nonzero(band) < 10 or x[band].min() > -span / 2 or x[band].max() < span / 2:
        raise FitError(f"too few stage-2 points within {span:g} V of the fitted point")
    x, i = x[band], i[band]
    weight = 1 / (np.abs(i) + i7 / 10)
    cost = lambda lg: float(np.mean(((stage2_current(x, 10 ** lg, gm6, i7) - i) * weight) ** 2))  # noqa: E731
    grid = np.arange(-2, 2.01, 0.05)
    k = int(np.argmin([cost(lg) for lg in grid]))
    if k in (0, grid.size - 1):
        raise FitError("M6's inversion coefficient lies outside 0.01 to 100")
    lg = _golden(cost, grid[k - 1], grid[k + 1])
    if math.sqrt(cost(lg)) > 0.05:
        raise FitError(f"the EKV law misses stage 2's dc current by {100 * math.sqrt(cost(lg)):.1f} % rms")
    return 10 ** lg


def conductance_capacitance(freq, y, f_low, f_high):
    """G (the real part at the lowest frequency) and C (the slope of the
    imaginary part against w, least squares over f_low to f_high) of y."""
    freq, y = np.asarray(freq, dtype=float), np.asarray(y, dtype=complex)
    band = (freq >= f_low) & (freq <= f_high)
    if np.count_nonzero(band) < 5:
        raise FitError(f"fewer than 5 points in {f_low:g} to {f_high:g} Hz")
    w = 2 * np.pi * freq[band]
    return float(y[0].real), float(w @ y[band].imag / (w @ w))


def noise_fit(freq, density, f_low=1e3, f_high=1e6):
    """sv_white (V^2/Hz) and kf (V^2) of S(f) = sv_white + kf/f fitted to the
    input noise density (V/rtHz) by relative least squares over f_low to
    f_high."""
    freq, s = np.asarray(freq, dtype=float), np.asarray(density, dtype=float) ** 2
    band = (freq >= f_low) & (freq <= f_high)
    if np.count_nonzero(band) < 5:
        raise FitError("too few noise points to fit")
    a = np.stack([1 / s[band], 1 / (freq[band] * s[band])], axis=1)
    (white, kf), *_ = np.linalg.lstsq(a, np.ones(np.count_nonzero(band)), rcond=None)
    if white <= 0 or kf < 0:
        raise FitError(f"the noise fit gives white {white:.3g} V2/Hz, kf {kf:.3g} V2")
    return float(white), float(kf)


def line_coupling(freq, v_line, drive, g, c, f_low=1e6, f_high=1e8):
    """The coupling capacitance (F) into a bias line of conductance g and
    capacitance c from a node that moves drive(s) volts, from the line's
    swing v_line: v_line = s k drive/(g + s c). Least squares over f_low to
    f_high; a negative coupling is refused."""
    freq = np.asarray(freq, dtype=float)
    band = (freq >= f_low) & (freq <= f_high)
    if np.count_nonzero(band) < 5:
        raise FitError(f"fewer than 5 points in {f_low:g} to {f_high:g} Hz")
    s = 2j * np.pi * freq[band]
    x = s * drive(s) / (g + s * c)
    y = np.asarray(v_line, dtype=complex)[band]
    k = float((np.conj(x) @ y).real / (np.conj(x) @ x).real)
    if k < 0:
        raise FitError(f"a coupling into a bias line comes out negative: {k:.3g} F")
    return k


def pb_coupling(freq, v_inp, v_out, gpb, cpb, fpt):
    """ckt and cko (F), the couplings into the PB line from the tail node and
    from OUT, from PB's swing for 1 V at INP (FB held: the model's tail node
    moves 1/2 through its pole fpt) and for 1 V at OUT."""
    tail = lambda s: 0.5 / (1 + s / (2 * np.pi * fpt))  # noqa: E731
    return (line_coupling(freq, v_inp, tail, gpb, cpb),
            line_coupling(freq, v_out, np.ones_like, gpb, cpb))


def kick(t, v, start, end):
    """The largest excursion of v over [start, end] from its value at start,
    with its sign."""
    t, v = figures._vectors(t, v)
    figures._increasing(t, "t")
    if not t[0] <= start < end <= t[-1]:
        raise FitError(f"window [{start:g}, {end:g}] not inside [{t[0]:g}, {t[-1]:g}]")
    inside = (t >= start) & (t <= end)
    if np.count_nonzero(inside) < 10:
        raise FitError(f"fewer than 10 samples in [{start:g}, {end:g}]")
    dev = v[inside] - np.interp(start, t, v)
    return float(dev[np.argmax(np.abs(dev))])


def chop_figures(data):
    """The chop deck's figures: {(INP level, edge): (settle_ns, OUT kick,
    INP kick, OUT step)}, kicks and step in mV and signed. Settling as the
    chop post counts it: from CHOP's source edge midpoint to the last exit
    of 0.1 % of OUT's value at the window's end."""
    t = np.real(raw.vec(data, "time"))
    got = {}
    for n, level in enumerate(CHOP_INPUTS, 1):
        out, inp = (np.real(raw.vec(data, f"v({net}{n})")) for net in ("out", "inp"))
        for edge, start, end in CHOP_EDGES:
            final = figures.final_value(t, out, end)
            got[level, edge] = (figures.settling(t, out, start + 0.5e-9, end, 0.001 * abs(final)) * 1e9,
                                kick(t, out, start, end) * 1e3, kick(t, inp, start, end) * 1e3,
                                (final - figures.final_value(t, out, start)) * 1e3)
    return got


def phase_delay(data):
    """The phase generator's delay (s), the mean over CHOP's two edges from
    CHOP's source crossing half the supply to the incoming phase's (PHB on
    the rise, PH on the fall) crossing of it."""
    t = np.real(raw.vec(data, "time"))
    half = figures.final_value(t, np.real(raw.vec(data, "v(vdd)")), t[-1]) / 2
    chop, ph, phb = (np.real(raw.vec(data, n)) for n in ("v(chopx)", "v(xdut1.ph)", "v(xdut1.phb)"))
    delays = [crossing_time(t, incoming, half, start, end, True) -
              crossing_time(t, chop, half, start, end, edge == "rise")
              for (edge, start, end), incoming in zip(CHOP_EDGES, (phb, ph))]
    if not all(0 < d < 20e-9 for d in delays):
        raise FitError(f"the phases follow CHOP by {delays} s")
    return float(np.mean(delays))


def fit_kicks(kicks_of, targets, q0, tol=0.005):
    """The charges (C), one for each INP level, whose kicks on the model,
    kicks_of({level: charge}) -> {level: kick}, are the targets' ({level:
    kick}): a secant on each level's own charge from q0 (each of the chop
    deck's buffers sits at its own level, so their kicks are independent),
    until every kick is within tol of its target."""
    levels = sorted(targets)

    def run(charges):
        kicks = kicks_of(charges)
        if sorted(kicks) != levels or not all(math.isfinite(kicks[v]) for v in levels):
            raise FitError(f"the model's kicks came out as {kicks} for levels {levels}")
        return kicks

    qs = [{v: q0 for v in levels}]
    ks = [run(qs[0])]
    if any(ks[0][v] == 0 or targets[v] == 0 for v in levels):
        raise FitError(f"a kick of zero: the model's {ks[0]}, the transistors' {targets}")
    qs.append({v: q0 * targets[v] / ks[0][v] for v in levels})
    ks.append(run(qs[-1]))
    for _ in range(6):
        if all(abs(ks[-1][v] - targets[v]) <= tol * abs(targets[v]) for v in levels):
            return qs[-1]
        step = {}
        for v in levels:
            slope = (ks[-1][v] - ks[-2][v]) / (qs[-1][v] - qs[-2][v]) if qs[-1][v] != qs[-2][v] else 0
            if not (math.isfinite(slope) and slope != 0):
                raise FitError(f"the model's kick at INP {v} V does not follow its charge")
            step[v] = qs[-1][v] + (targets[v] - ks[-1][v]) / slope
        qs.append(step)
        ks.append(run(step))
    if not all(abs(ks[-1][v] - targets[v]) <= tol * abs(targets[v]) for v in levels):
        raise FitError(f"the chop charges not found: the model kicks {ks[-1]} against {targets}")
    return qs[-1]


def settle_err_pct(transistors, model):
    """The larger over the edges of |t_model - t_transistors| / t_transistors, in %."""
    return max(100 * abs(model[e] - transistors[e]) / transistors[e] for e in transistors)


# ------------------------------------------------------------ simulation

FAILED = re.compile(r"(?im)^\s*(error|fatal)\b|simulation interrupted|aborted|timestep too small|"
                    r"no such command|undefined parameter|unable to open|could not find a valid modelname|"
                    r"unknown model type|no such vector|singular matrix")
# A singular matrix at an operating point's first guess that gmin stepping
# then solves is no failure.
RECOVERED = re.compile(r"(?im)^warning: singular matrix:[^\n]*\n\s*note: starting dynamic gmin stepping\s*\n"
                       r"note: dynamic gmin stepping completed[ \t]*$")


def ngspice(name, text, folder):
    """Run one deck in the folder; raise on a failed run."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        code = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out,
                              stderr=subprocess.STDOUT).returncode
    if code != 0 or FAILED.search(RECOVERED.sub("", log.read_text())):
        raise FitError(f"ngspice failed on {deck} (exit {code}); see {log}")


def with_x_port(netlist):
    """The netlist with a subcircuit isle_drive_probe: isle_drive with its nets
    X, PB and PC made an eighth, ninth and tenth port (the extraction and
    the schematic both call them so)."""
    head = re.search(r"(?im)^\.subckt\s+isle_drive\s+([^\n]*(?:\n\+[^\n]*)*)", netlist)
    if not head:
        raise FitError("the netlist has no subcircuit isle_drive")
    ports = head[1].replace("\n+", " ").split()
    if [p.lower() for p in ports] != ["vdd", "vss", "en", "chop", "inp", "fb", "out"]:
        raise FitError(f"isle_drive's ports are {ports}")
    end = netlist.index(".ends", head.end()) if ".ends" in netlist[head.end():] else None
    body = netlist[head.end():end]
    for net in ("x", "pb", "pc"):
        if not re.search(rf"(?im)(^|\s){net}(\s|$)", body):
            raise FitError(f"isle_drive has no net {net.upper()}")
    return f"{netlist}\n.subckt isle_drive_probe VDD VSS EN CHOP INP FB OUT X PB PC\n{body}\n.ends isle_drive_probe\n"


def bench_deck(name, header, netlist, model=False, saves=(), rename=None):
    """bench/NAME.sp with the header and a netlist included. On the model, the
    deck's probes of the macro's inner nets (v(xdut.*)) are dropped. `rename`
    maps the deck's raw file names to new ones; `saves` adds .save lines."""
    lines = [f".include {header}", f".include {netlist}"]
    for line in (ROOT / "bench" / f"{name}.sp").read_text().splitlines()[1:]:
        if model:
            line = re.sub(r"\s+v\(xdut\d*\.[^)]*\)", "", line, flags=re.I)
            if re.fullmatch(r"(?i)\.save\s*", line):
                continue
        for old, new in (rename or {}).items():
            line = line.replace(old, new)
        if line.lower().startswith(".tran"):
            lines += [f".save {s}" for s in saves]
        lines.append(line)
    return f"* {name} bench, {'model' if model else 'transistors'} (model/fit.py)\n" + "\n".join(lines) + "\n"


def probe_deck(header, netlist, vdd, vx, vout, body):
    """A deck of the macro with X and OUT held at vx and vout, INP and FB at
    their levels, EN high, CHOP low, current sources into PB and PC (ipb, ipc: 0
    until an ac run turns one on), and the control lines `body`."""
    return f"""* isle_drive blocks with X and OUT held (model/fit.py)
.include {header}
.include {netlist}
vdd  vdd 0 {vdd}
ven  en 0 {vdd}
vchop chop 0 0
vinp inp 0 dc {INP}
vfb  fb 0 dc {vout}
vout out 0 dc {vout}
vx   x 0 dc {vx}
ipb  0 pb dc 0
ipc  0 pc dc 0
xdut vdd 0 en chop inp fb out x pb pc isle_drive_probe
.control
{body}
.endc
.end
"""


AC_RUNS = (("inp", "vinp"), ("fb", "vfb"), ("x", "vx"), ("out", "vout"), ("pb", "ipb"), ("pc", "ipc"))
CURRENTS = "i(vinp) i(vfb) i(vx) i(vout) v(pb) v(pc)"


def transistors(folder, header, netlist, vdd):
    """Every block simulation, at INP = 0.225 V, EN high and CHOP low; returns
    the fitted parameters as a dict. The blocks run on a copy of the macro with
    X and OUT held at the closed loop's levels, so each stage is fitted alone."""
    p = {}
    ngspice("fit_op", f"""* isle_drive closed at INP = {INP} V into 2 pF (model/fit.py)
.include {header}
.include {netlist}
vdd  vdd 0 {vdd}
ven  en 0 {vdd}
vchop chop 0 0
vinp inp 0 {INP}
xdut vdd 0 en chop inp out out isle_drive
xcl  out 0 cap_cmim w=36.5u l=36.5u
.control
op
write fit_op.raw v(out) v(xdut.x)
.endc
.end
""", folder)
    op = raw.read(folder / "fit_op.raw")
    vout, vx = (float(np.real(raw.vec(op, n))[0]) for n in ("v(out)", "v(xdut.x)"))
    print(f"operating point: OUT {vout:.6f} V, X {vx:.6f} V at INP {INP} V")

    probe = folder / "fit_probe.spice"
    probe.write_text(with_x_port(Path(netlist).read_text()))
    runs = []
    for k, (port, src) in enumerate(AC_RUNS, 1):
        runs.append(f"alter {src} ac = 1\nac dec 20 1k 3g\nwrite fit_ac_{port}.raw {CURRENTS}\nalter {src} ac = 0")
    runs.append(f"dc vinp {INP - 0.3} {INP + 0.3} 0.005\nwrite fit_dc_inp.raw {CURRENTS}")
    runs.append(f"dc vx {vx - 0.3:.6f} {vx + 0.3:.6f} 0.005\nwrite fit_dc_x.raw {CURRENTS}")
    ngspice("fit_blocks", probe_deck(header, probe, vdd, vx, vout, "\n".join(runs)), folder)
    ac = {port: raw.read(folder / f"fit_ac_{port}.raw") for port, _ in AC_RUNS}
    freq = np.real(raw.vec(ac["inp"], "frequency"))
    cur = lambda port, src: raw.vec(ac[port], f"i({src})")  # noqa: E731

    # Stage 1: the current taken out of X for 1 V at INP (a rise of INP takes
    # current out of X) and for 1 V at FB (which puts it in).
    a, b = -cur("inp", "vx"), -cur("fb", "vx")
    p["gm1"] = float((a[0] - b[0]).real / 2)
    upto = freq <= 5e8
    p["fpm"], p["fpt"], p["fpe"], p["cgd1"], p["cgd2"] = stage1_fit(freq[upto], a[upto], b[upto], p["gm1"])
    # Input capacitance: between INP and FB (the current into INP for 1 V at
    # FB), and each input's remainder to VSS.
    _, p["cid"] = conductance_capacitance(freq, cur("fb", "vinp"), 1e6, 1e8)
    _, p["cin"] = conductance_capacitance(freq, -cur("inp", "vinp") - cur("fb", "vinp"), 1e6, 1e8)
    _, p["cfb"] = conductance_capacitance(freq, -cur("fb", "vfb") - cur("inp", "vfb"), 1e6, 1e8)
    # The Miller branch: X's current for 1 V at OUT.
    y_xo = cur("out", "vx")
    p["cc"], p["rz"], p["cxo"] = miller_fit(freq[freq >= 1e5], y_xo[freq >= 1e5])
    # X's and OUT's own admittance: the driven node's, less the branch to the other.
    g, p["c1"] = conductance_capacitance(freq, -cur("x", "vx") - y_xo, 1e6, 1e8)
    p["r1"] = 1 / g
    p["gm6"] = float(-cur("x", "vout")[0].real)
    g, p["co"] = conductance_capacitance(freq, -cur("out", "vout") - y_xo, 1e6, 1e8)
    p["r2"] = 1 / g
    # The PB line: 1 A into PB gives PB's impedance, and M7's current
    # (taken off what flows into OUT's source) per volt of PB; for INP and
    # for OUT driven, PB's swing gives the tail's and M7's coupling into it.
    vpb = lambda port: raw.vec(ac[port], "v(pb)")  # noqa: E731
    y_pb = 1 / vpb("pb")
    p["gpb"], p["cpb"] = conductance_capacitance(freq, y_pb, 1e5, 1e8)
    p["gm7"] = float(-(cur("pb", "vout")[0] / vpb("pb")[0]).real)
    p["ckt"], p["cko"] = pb_coupling(freq, vpb("inp"), vpb("out"), p["gpb"], p["cpb"], p["fpt"])
    # The PC line, the same way: 1 A into PC, and PC's swing for OUT driven.
    vpc = raw.vec(ac["pc"], "v(pc)")
    p["gpc"], p["cpc"] = conductance_capacitance(freq, 1 / vpc, 1e5, 1e8)
    p["gmc"] = float(-(cur("pc", "vout")[0] / vpc[0]).real)
    p["cqo"] = line_coupling(freq, raw.vec(ac["out"], "v(pc)"), np.ones_like, p["gpc"], p["cpc"])

    # Slew currents: the tail's at X, M7's and M6's at OUT.
    dc = raw.read(folder / "fit_dc_inp.raw")
    ix = np.real(raw.vec(dc, "i(vx)"))
    p["i1max"] = float((ix.max() - ix.min()) / 2)
    dc = raw.read(folder / "fit_dc_x.raw")
    iout = np.real(raw.vec(dc, "i(vout)"))
    p["i7"], p["i6max"] = float(iout[0]), float(-iout[-1])
    # M6's law: its inversion coefficient, from OUT's current about the point.
    sweep = np.real(raw.vec(dc, "v(v-sweep)")) - vx
    p["ic6"] = stage2_fit(sweep, iout - np.interp(0, sweep, iout), p["gm6"], p["i7"])

    # R2 returns to OUT's level here, so the model's X is 0 at this point;
    # the model then gives OUT = (A0 (INP + vos) + vout0)/(1 + A0), which is
    # this point's OUT when vos = vout0 - INP.
    a0 = p["gm1"] * p["r1"] * p["gm6"] * p["r2"]
    p["vout0"] = vout
    p["vos"] = vout - INP
    print(f"dc loop gain A0 = gm1 R1 gm6 R2 = {a0:.1f}")

    # Asleep: the clamps on X and OUT, held at 0.1 V.
    ngspice("fit_sleep", probe_deck(header, probe, vdd, 0.1, 0.1,
                                    "alter ven dc = 0\nop\nwrite fit_sleep.raw " + CURRENTS), folder)
    sleep = raw.read(folder / "fit_sleep.raw")
    # The clamps take current out of the holding sources.
    p["gx_off"] = -float(np.real(raw.vec(sleep, "i(vx)"))[0]) / 0.1
    p["gout_off"] = -float(np.real(raw.vec(sleep, "i(vout)"))[0]) / 0.1

    # Input noise of the macro alone (no source resistor).
    ngspice("fit_noise", f"""* isle_drive input noise, no source resistor (model/fit.py)
.include {header}
.include {netlist}
vdd  vdd 0 {vdd}
ven  en 0 {vdd}
vchop chop 0 0
vinp inp 0 dc {INP} ac 1
xdut vdd 0 en chop inp out out isle_drive
xcl  out 0 cap_cmim w=36.5u l=36.5u
.control
noise v(out) vinp dec 20 1k 10meg
setplot noise1
write fit_noise.raw inoise_spectrum
ac dec 10 100k 10meg
write fit_input.raw i(vinp)
.endc
.end
""", folder)
    # INP's capacitance in the follower (FB at OUT), at 1 MHz, where the
    # loop holds OUT at INP: for the budgets' input pole.
    data = raw.read(folder / "fit_input.raw")
    _, p["c_follower"] = conductance_capacitance(np.real(raw.vec(data, "frequency")),
                                                 -raw.vec(data, "i(vinp)"), 1e5, 1e6)
    spectra = raw.read(folder / "fit_noise.raw")
    p["sv_white"], p["kf"] = noise_fit(np.real(raw.vec(spectra, "frequency")),
                                       np.real(raw.vec(spectra, "inoise_spectrum")))
    return p


def wake_run(folder, header, netlist, model):
    """The wake deck on the transistors or the model: (wake_ns, idd awake, idd asleep)."""
    tag = "model" if model else "transistors"
    ngspice(f"wake_{tag}", bench_deck("wake", header, netlist, model, saves=("i(vdd)",),
                                      rename={"wake.raw": f"wake_{tag}.raw"}), folder)
    data = raw.read(folder / f"wake_{tag}.raw")
    t, out = raw.vec(data, "time"), np.real(raw.vec(data, "v(out)"))
    drawn = -np.real(raw.vec(data, "i(vdd)"))
    mean = lambda a, b: float(np.mean(drawn[(t >= a) & (t <= b)]))  # noqa: E731
    target = figures.final_value(t, np.real(raw.vec(data, "v(inpx)")), t[-1])
    return started(t, out, target, WAKE_AT) * 1e9, mean(4.0e-6, 4.6e-6), mean(2.0e-6, 2.95e-6)


UNITS = {"gm1": "S", "i1max": "A", "fpm": "Hz", "fpt": "Hz", "fpe": "Hz", "cgd1": "F", "cgd2": "F", "r1": "ohm", "c1": "F", "vos": "V", "cid": "F", "cin": "F", "cfb": "F",
         "rz": "ohm", "cc": "F", "cxo": "F", "gm6": "S", "i7": "A", "i6max": "A", "ic6": "1", "r2": "ohm", "vout0": "V", "co": "F",
         "gpb": "S", "cpb": "F", "ckt": "F", "cko": "F", "gm7": "S",
         "gpc": "S", "cpc": "F", "cqo": "F", "gmc": "S",
         "idd_on": "A", "idd_off": "A", "gx_off": "S", "gout_off": "S", "tau_wake": "s",
         "vos1": "V", "tau_chop": "s", "qchop": "C", "dqchop": "C/V",
         "sv_white": "V^2/Hz", "kf": "V^2"}


def card(p, corner):
    """The model netlist: a subcircuit isle_drive around the OSDI device."""
    values = " ".join(f"{k}={p[k]:.6g}" for k in UNITS)
    return (f"* isle_drive as its Verilog-A model (model/isle_drive.va), fitted by model/fit.py\n"
            f"* to the transistors at corner {corner}; load the .osdi (make model) first.\n"
            f".subckt isle_drive VDD VSS EN CHOP INP FB OUT\n"
            f"nmodel VDD VSS EN CHOP INP FB OUT isle_drive_fit\n"
            f".model isle_drive_fit isle_drive_va\n+ {values}\n"
            f".ends isle_drive\n")


def fit_wake(folder, header, p, corner, target):
    """tau_wake such that the model's wake time on the wake deck is the
    transistors' (secant on log tau); returns the model's wake time."""
    model = folder / "isle_drive_model.spice"

    def wake_ns(tau):
        p["tau_wake"] = tau
        model.write_text(card(p, corner))
        return wake_run(folder, header, model, True)[0]

    taus, times = [target * 1e-9 / 7], []
    times.append(wake_ns(taus[0]))
    taus.append(taus[0] * target / times[0])
    times.append(wake_ns(taus[1]))
    for _ in range(6):
        if abs(times[-1] - target) < 0.005 * target:
            break
        slope = (math.log(times[-1]) - math.log(times[-2])) / (math.log(taus[-1]) - math.log(taus[-2]))
        if not slope > 0:
            raise FitError(f"the model's wake time does not grow with tau_wake ({taus}, {times})")
        taus.append(taus[-1] * (target / times[-1]) ** (1 / slope))
        times.append(wake_ns(taus[-1]))
    if abs(times[-1] - target) > 0.02 * target:
        raise FitError(f"tau_wake not found: the model wakes in {times[-1]:.1f} ns against {target:.1f} ns")
    return times[-1]


def fit_fpe(folder, header, p, corner, target_pm, f_c):
    """fpe such that the model's loop phase margin at INP = 0.225 V is the
    transistors' (target_pm, deg, at their crossing f_c, Hz): the blocks,
    with X held, see the pair's excess phase least well, and the loop pins
    it. A first step puts the phase difference on the pole at f_c, then a
    secant on log fpe; returns the model's (crossing, phase margin)."""
    model = folder / "isle_drive_model.spice"

    def pm_of(fpe):
        p["fpe"] = fpe
        model.write_text(card(p, corner))
        return loop_run(folder, header, model, True)

    fpes, runs = [p["fpe"]], [pm_of(p["fpe"])]
    lag = math.atan(f_c / fpes[0]) + math.radians(runs[0][1] - target_pm)
    if not 0 < lag < math.pi / 2:
        raise FitError(f"the model's phase margin {runs[0][1]:.2f} deg cannot reach {target_pm:.2f} deg by fpe")
    fpes.append(f_c / math.tan(lag))
    runs.append(pm_of(fpes[-1]))
    for _ in range(6):
        if abs(runs[-1][1] - target_pm) < 0.05:
            break
        slope = (runs[-1][1] - runs[-2][1]) / (math.log(fpes[-1]) - math.log(fpes[-2]))
        if not slope > 0:
            raise FitError(f"the model's phase margin does not grow with fpe ({fpes}, {runs})")
        fpes.append(fpes[-1] * math.exp((target_pm - runs[-1][1]) / slope))
        runs.append(pm_of(fpes[-1]))
    if abs(runs[-1][1] - target_pm) > 0.2:
        raise FitError(f"fpe not found: the model's phase margin is {runs[-1][1]:.2f} deg against {target_pm:.2f} deg")
    return runs[-1]


def settle_run(folder, header, netlist, model):
    tag = "model" if model else "transistors"
    ngspice(f"settle_{tag}", bench_deck("settle", header, netlist, model,
                                        rename={"settle.raw": f"settle_{tag}.raw"}), folder)
    data = raw.read(folder / f"settle_{tag}.raw")
    t, out = raw.vec(data, "time"), np.real(raw.vec(data, "v(out)"))
    return {edge: figures.settling(t, out, start + 0.5e-9, end, BAND) * 1e9 for edge, start, end in EDGES}


def chop_run(folder, header, netlist, model, tag=None):
    """The chop deck on the transistors or the model: its raw data."""
    tag = tag or ("model" if model else "transistors")
    ngspice(f"chop_{tag}", bench_deck("chop", header, netlist, model, rename={"chop.raw": f"chop_{tag}.raw"}),
            folder)
    return raw.read(folder / f"chop_{tag}.raw")


def loop_run(folder, header, netlist, model):
    """The loop deck's crossing and phase margin at INP = 0.225 V."""
    tag = "model" if model else "transistors"
    ngspice(f"loop_{tag}", bench_deck("loop", header, netlist, model,
                                      rename={"loop_v_": f"loop_{tag}_v_", "loop_i_": f"loop_{tag}_i_"}), folder)
    return figures.crossing(*loop_gain(raw.read(folder / f"loop_{tag}_v_2.raw"),
                                       raw.read(folder / f"loop_{tag}_i_2.raw")))


def check_model(folder, header, model, p):
    """Read the parameters back from the compiled model: with OUT and FB held
    at vout0 and INP at its level (the fitted point), 1 V ac at INP gives a
    current into OUT's source that follows from the parameters alone. The
    model must give it within 1 % from 100 kHz to 300 MHz, so a model that
    the compiler got wrong fails here rather than in the row."""
    ngspice("check_model", f"""* isle_drive_va read back (model/fit.py)
.include {header}
.include {model}
vdd  vdd 0 {os.environ["SIGNOFF_VDD"]}
ven  en 0 {os.environ["SIGNOFF_VDD"]}
vchop chop 0 0
vinp inp 0 dc {INP} ac 1
vfb  fb 0 dc {p["vout0"]}
vout out 0 dc {p["vout0"]}
xdut vdd 0 en chop inp fb out isle_drive
.control
ac dec 10 100k 300meg
write check_model.raw i(vout)
.endc
.end
""", folder)
    data = raw.read(folder / "check_model.raw")
    f = np.real(raw.vec(data, "frequency"))
    got = raw.vec(data, "i(vout)")
    s = 2j * np.pi * f
    a = stage1_response(f, p["gm1"], p["fpm"], p["fpt"], p["fpe"])[0] - s * p["cgd1"]
    miller = s * p["cc"] / (1 + s * p["rz"] * p["cc"]) + s * p["cxo"]
    vx = -a / (1 / p["r1"] + s * p["c1"] + miller)
    vpb = s * p["ckt"] * 0.5 / (1 + s / (2 * np.pi * p["fpt"])) / (p["gpb"] + s * p["cpb"])
    want = (miller - p["gm6"]) * vx - p["gm7"] * vpb
    worst = float(np.max(np.abs(got / want - 1)))
    print(f"model read back: worst deviation {100 * worst:.3f} % over 100 kHz to 300 MHz")
    if worst > 0.01:
        raise FitError(f"the compiled model does not give its parameters' response ({100 * worst:.2f} % off)")


def check_offset_flip(folder, header, p, corner, vos1=1e-3):
    """Read the offset's flip back from the compiled model: with vos1 set,
    OUT steps by -2 vos1 at CHOP's rise (straight to crossed) and by
    +2 vos1 at its fall, less the loop's error 1/(1 + A0); within 2 % at
    both levels."""
    card_vos1 = folder / "isle_drive_vos1.spice"
    card_vos1.write_text(card(dict(p, vos1=vos1), corner))
    got = chop_figures(chop_run(folder, header, card_vos1, True, tag="vos1"))
    a0 = p["gm1"] * p["r1"] * p["gm6"] * p["r2"]
    for (level, edge), figs in got.items():
        want = (-2 if edge == "rise" else 2) * vos1 * a0 / (1 + a0) * 1e3
        if abs(figs[3] / want - 1) > 0.02:
            raise FitError(f"with vos1 = {vos1 * 1e3:g} mV, OUT steps {figs[3]:.4f} mV at INP {level} V, "
                           f"CHOP {edge}, not {want:.4f} mV")
    steps = ", ".join(f"{figs[3]:+.4f} mV ({level} V {edge})" for (level, edge), figs in got.items())
    print(f"model read back: CHOP flips vos1 = {vos1 * 1e3:g} mV, OUT steps {steps}")


def main():
    """Fit every parameter, write the card (isle_drive_model.spice), read it back
    from the compiled model, then print settle_err_pct on the settle deck and
    both chop decks' figures, transistors beside model. Each fitted parameter
    is printed as `fit: NAME = VALUE UNIT`; nothing is kept between runs."""
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    corner, vdd = os.environ.get("SIGNOFF_CORNER", "?"), float(os.environ["SIGNOFF_VDD"])

    p = transistors(folder, header, netlist, vdd)
    wake_tr, p["idd_on"], p["idd_off"] = wake_run(folder, header, netlist, False)
    print(f"transistors wake_ns = {wake_tr:.2f}")
    # The chopper: the phase state's time constant is the phase generator's
    # delay; stage 1's random offset is 0 at the nominal fit; the kick's
    # charge is fitted below, on the final card.
    data = chop_run(folder, header, netlist, False)
    p["tau_chop"], chop_tr = phase_delay(data), chop_figures(data)
    p["vos1"], p["qchop"], p["dqchop"] = 0.0, 0.0, 0.0
    # tau_wake with the blocks' fpe (the card needs one for the loop runs,
    # whose operating point does not depend on it), then fpe from the loop,
    # then tau_wake again, so the card's wake is the final model's.
    fit_wake(folder, header, p, corner, wake_tr)
    f_c, pm = loop_run(folder, header, netlist, False)
    print(f"transistors loop at INP {INP} V: crossing {f_c / 1e6:.2f} MHz, phase margin {pm:.2f} deg")
    fpe_blocks = p["fpe"]
    f_model, pm_model = fit_fpe(folder, header, p, corner, pm, f_c)
    print(f"stage 1 fit: fpe {fpe_blocks / 1e6:.1f} MHz from the blocks, {p['fpe'] / 1e6:.1f} MHz "
          f"from the loop's phase margin (kept)")
    wake_model = fit_wake(folder, header, p, corner, wake_tr)
    print(f"model wake_ns = {wake_model:.2f}")
    model = folder / "isle_drive_model.spice"
    chop_model = {}
    low, high = CHOP_INPUTS

    def kicks_of(charges):
        # The charge is qchop + dqchop (INP - vout0): the line through both levels' charges.
        p["dqchop"] = (charges[high] - charges[low]) / (high - low)
        p["qchop"] = charges[low] + p["dqchop"] * (p["vout0"] - low)
        model.write_text(card(p, corner))
        chop_model.update(chop_figures(chop_run(folder, header, model, True)))
        return {v: chop_model[v, KICK_EDGE][1] for v in CHOP_INPUTS}

    fit_kicks(kicks_of, {v: chop_tr[v, KICK_EDGE][1] for v in CHOP_INPUTS}, 10e-15)
    print(f"chop fit: tau_chop {p['tau_chop'] * 1e9:.3f} ns, the phases' delay after CHOP; qchop and dqchop "
          f"to the OUT kicks on CHOP's {KICK_EDGE}: " + ", ".join(
              f"INP {v} V transistors {chop_tr[v, KICK_EDGE][1]:.3f} mV, model {chop_model[v, KICK_EDGE][1]:.3f} mV"
              for v in CHOP_INPUTS))
    for name, unit in UNITS.items():
        print(f"fit: {name} = {p[name]:.6g} {unit}")
    check_model(folder, header, model, p)
    check_offset_flip(folder, header, p, corner)
    # The budgets' input pole: the source's 1 kOhm with INP's capacitance,
    # with FB held (cin + cid), and in the follower.
    pole = 1 / (2 * math.pi * 1e3 * (p["cin"] + p["cid"]))
    print(f"input pole, 1 kOhm with cin + cid: {pole / 1e6:.1f} MHz, "
          f"{pole / f_c:.2f} x the transistors' crossing (budget: at least 8)")
    pole = 1 / (2 * math.pi * 1e3 * p["c_follower"])
    print(f"input pole in the follower, 1 kOhm with {p['c_follower'] * 1e15:.1f} fF: "
          f"{pole / 1e6:.1f} MHz, {pole / f_c:.2f} x the transistors' crossing")
    print(f"model loop at INP {INP} V: crossing {f_model / 1e6:.2f} MHz, phase margin {pm_model:.2f} deg")
    times = {}
    for tag, net, is_model in (("transistors", netlist, False), ("model", model, True)):
        times[tag] = settle_run(folder, header, net, is_model)
        for edge, ns in times[tag].items():
            print(f"{tag} {edge}_ns = {ns:.3f}")
    err = settle_err_pct(times["transistors"], times["model"])
    if not math.isfinite(err):
        raise FitError("settle_err_pct is not finite")
    print(f"settle_err_pct = {err:.4g}")
    for (level, edge), tr in chop_tr.items():
        mo = chop_model[level, edge]
        print(f"chop INP {level} V {edge}, transistors / model: settle {tr[0]:.3f} / {mo[0]:.3f} ns, "
              f"OUT kick {tr[1]:.3f} / {mo[1]:.3f} mV, INP kick {tr[2]:.3f} / {mo[2]:.3f} mV, "
              f"OUT step {tr[3]:.4f} / {mo[3]:.4f} mV")


if __name__ == "__main__":
    try:
        main()
    except (FitError, figures.MeasureError, raw.RawError, KeyError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)

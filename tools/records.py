"""Records outside CI, through the Verilog-A model: `python3 tools/records.py FIT OSDI [--out DIR]`.

FIT: a model bench run (make records); OSDI: build/model/isle_drive.osdi.
"""

import argparse
import hashlib
import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure import figures, raw  # noqa: E402
from measure.__main__ import average, started  # noqa: E402

KIT_INIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
DECKS = ROOT / "bench" / "records"
# agreement of ngspice's integral with this one
INTEGRAL_TOL = 0.005
# telemetry input range (V): every sampled level
INP_RANGE = (0.15, 0.3)
# telemetry deck scan: ten levels, a cycle each; the transistors, slow, run one
SCAN = 10


class RecordError(ValueError):
    """A run or a figure that did not come out."""


# ------------------------------------------------------------ measurement

def noise_integral(freq, density):
    """The rms of a noise density (V/rtHz) over its whole sweep, in V: each
    interval's power density taken as a power of f between its two ends
    (as ngspice integrates), so white, 1/f and 1/f^2 noise come out exact."""
    freq, density = figures._vectors(freq, density)
    figures._increasing(freq, "freq")
    if freq[0] <= 0 or np.any(density <= 0):
        raise RecordError("noise integral: frequency and density must be positive")
    p = density ** 2
    f1, f2, p1, p2 = freq[:-1], freq[1:], p[:-1], p[1:]
    k = np.log(p2 / p1) / np.log(f2 / f1)
    flicker = np.abs(k + 1) < 1e-9
    kk = np.where(flicker, 0.0, k + 1)
    power = np.where(flicker, p1 * f1 * np.log(f2 / f1),
                     p1 * f1 * ((f2 / f1) ** kk - 1) / np.where(flicker, 1.0, kk))
    return float(math.sqrt(power.sum()))


def without(total, part):
    """The rms of the total with an uncorrelated part taken out, sqrt(total^2 - part^2)."""
    if not (total > 0 and 0 <= part <= total):
        raise RecordError(f"a part of {part:g} cannot come out of a total of {total:g}")
    return math.sqrt(total ** 2 - part ** 2)


def noise_figures(spectra, totals, source="onoise_n.xrin.nr1"):
    """The noise record's figures (V rms) from the deck's two raw files: total
    by ngspice and by the spectrum, the source resistor's share (its output
    noise spectrum is the vector `source`) and the rest. ngspice's own
    integral of one device's share is not used: for the kit's OSDI resistor
    it disagrees with its own spectrum (Records through the Verilog-A model,
    "Failures and slips")."""
    freq = np.real(raw.vec(spectra, "frequency"))
    total = noise_integral(freq, np.real(raw.vec(spectra, "onoise_spectrum")))
    source = noise_integral(freq, np.real(raw.vec(spectra, source)))
    by_ngspice = float(np.real(raw.vec(totals, "onoise_total"))[0])
    if abs(total / by_ngspice - 1) > INTEGRAL_TOL:
        raise RecordError(f"the spectrum integrates to {total:.6g} V, ngspice says {by_ngspice:.6g} V")
    return {"f_low": float(freq[0]), "f_high": float(freq[-1]), "total": by_ngspice, "total_here": total,
            "source": source, "without_source": without(total, source)}


def deck_params(text):
    """The .param values of a deck as {name: float}, written name=value or
    name = value (`.param chop = 0`). A value may carry an SI prefix (10u,
    1.99u); anything else stops the record."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    params = {}
    for line in text.splitlines():
        if not line.lower().startswith(".param"):
            continue
        for item in re.sub(r"\s*=\s*", "=", line).split()[1:]:
            m = re.fullmatch(r"(?i)([a-z_]\w*)=([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?", item)
            if not m:
                raise RecordError(f".param {item!r} is not name=number")
            params[m[1].lower()] = float(m[2]) * scale.get((m[3] or "").lower(), 1.0)
    return params


def distinct(t, *vectors):
    """t and the vectors without the points that repeat the time before them.

    Late in a long run ngspice can take steps of zero length at a breakpoint
    (two sources' edges at the same instant), which leaves equal times in
    the raw file. Such a point is dropped when every vector agrees with the
    point before within a millionth of its largest value; otherwise the
    waveform jumps at that instant and cannot be measured. Returns the
    arrays and the number of points dropped.
    """
    t = np.asarray(t, dtype=float)
    vectors = [np.asarray(v, dtype=float) for v in vectors]
    same = np.flatnonzero(np.diff(t) == 0)
    for v in vectors:
        if v.shape != t.shape:
            raise RecordError(f"a vector of {v.size} points beside {t.size} times")
        jump = np.abs(v[same + 1] - v[same])
        if jump.size and jump.max() > 1e-6 * np.abs(v).max():
            raise RecordError(f"a waveform jumps by {jump.max():.3g} at t = {t[same[np.argmax(jump)]]:g} s")
    keep = np.ones(t.size, dtype=bool)
    keep[same] = False
    return (t[keep], *(v[keep] for v in vectors)), int(same.size)


def window(t, v, a, b):
    """t and v over [a, b], with points added at a and b (v interpolated)."""
    inside = (t > a) & (t < b)
    return (np.concatenate(([a], t[inside], [b])),
            np.concatenate(([np.interp(a, t, v)], v[inside], [np.interp(b, t, v)])))


def schedule(t, enx, inpx, out, params, vdd):
    """Each cycle of the telemetry schedule: (start, INP, wake time, sample error).

    Cycle k starts at k period, where EN's and INP's source edges (1 ns)
    begin; the wake time runs from EN's edge midpoint to the last exit of
    +-0.1 % of OUT's value at the sample instant (measure's `started`, on
    the cycle's window from its start to the sample instant); the error is
    OUT - INP at the sample instant, k period + tadc. The run must end at
    ncycle periods, EN (before its resistor) must be high half-way through
    each on-time and low half-way through each sleep, and every sampled INP
    must lie in the input range and differ from the cycle before's.
    """
    t, enx, inpx, out = figures._vectors(t, enx, inpx, out)
    figures._increasing(t, "t")
    period, ton, tadc, n = (params[k] for k in ("period", "ton", "tadc", "ncycle"))
    if not (n >= 1 and n == int(n) and 0 < tadc < ton < period):
        raise RecordError(f"schedule parameters out of order: {params}")
    n = int(n)
    if t[0] != 0 or abs(t[-1] - n * period) > 1e-3 * period:
        raise RecordError(f"the run covers {t[0]:g} to {t[-1]:g} s, not {n} periods of {period:g} s")
    cycles = []
    for k in range(n):
        start = k * period
        en_on = np.interp(start + ton / 2, t, enx)
        en_off = np.interp(start + (ton + period) / 2, t, enx)
        if not (en_on > 0.9 * vdd and en_off < 0.1 * vdd):
            raise RecordError(f"cycle {k}: EN is {en_on:.3g} V awake and {en_off:.3g} V asleep")
        sample = start + tadc
        level = float(np.interp(sample, t, inpx))
        if not INP_RANGE[0] - 1e-6 <= level <= INP_RANGE[1] + 1e-6:
            raise RecordError(f"cycle {k}: INP is {level:.4f} V at the sample instant")
        if cycles and abs(level - cycles[-1][1]) < 1e-3:
            raise RecordError(f"cycle {k}: INP stays at {level:.4f} V")
        tw, ow = window(t, out, start, sample)
        wake = started(tw, ow, level, start + 0.5e-9)
        cycles.append((start, level, wake, float(np.interp(sample, t, out)) - level))
    return cycles


def supply(t, v, i, params):
    """Average supply current (A) over the whole run, energy a cycle (J), and
    the mean current awake (over each on-time) and asleep (the rest).
    i is the source's current, i(vdd): it flows out of its + node, so the
    macro draws -i."""
    t, v, i = figures._vectors(t, v, i)
    drawn = -i
    n, period, ton = int(params["ncycle"]), params["period"], params["ton"]
    whole = average(t, drawn, t[0], t[-1])
    energy = float(np.trapezoid(v * drawn, t)) / n
    awake = np.mean([average(t, drawn, k * period, k * period + ton) for k in range(n)])
    asleep = np.mean([average(t, drawn, k * period + ton, (k + 1) * period) for k in range(n)])
    return float(whole), energy, float(awake), float(asleep)


def against(model, transistors):
    """The model's schedule against the transistors' over the cycles both ran:
    the largest difference of wake time (% of the transistors'), of sample
    error (mV), and the model's average current and energy a cycle off the
    transistors' (%)."""
    n = len(transistors["cycles"])
    pairs = list(zip(model["cycles"][:n], transistors["cycles"]))
    if n == 0 or len(pairs) != n or any(abs(m[1] - x[1]) > 1e-6 for m, x in pairs):
        raise RecordError("the model's and the transistors' schedules do not run the same levels")
    return {"scan_wake_diff_worst_pct": max(abs(m[2] / x[2] - 1) for m, x in pairs) * 100,
            "scan_sample_error_diff_worst_mv": max(abs(m[3] - x[3]) for m, x in pairs) * 1e3,
            "scan_idd_average_diff_pct": (model["whole"] / transistors["whole"] - 1) * 100,
            "scan_energy_diff_pct": (model["energy"] / transistors["energy"] - 1) * 100}


# ------------------------------------------------------------ simulation

# What in an ngspice log voids its run.
FAILED = re.compile(r"(?i)\berror\b|\bfatal\b|aborted|timestep too small|unknown model|could not find|"
                    r"no such vector|undefined|unable to open|singular matrix|simulation interrupted")


def check_log(text, where):
    """Raise on a log line that says the run failed."""
    for line in text.splitlines():
        if FAILED.search(line):
            raise RecordError(f"{where}: {line.strip()}")


def spiceinit(folder, osdi):
    """folder/.spiceinit: the kit's, with the model's OSDI and one thread (the
    runs set PDK=ihp-sg13g2 and SPICE_USERINIT_DIR to it)."""
    if not KIT_INIT.is_file():
        raise RecordError(f"the kit's .spiceinit is not at {KIT_INIT}")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(KIT_INIT.read_text() + f"\nosdi {osdi.resolve()}\nset num_threads=1\n")
    return folder


def assemble(text, header, netlist, params=None):
    """A deck of bench/records with the header and the macro included after
    its title line, and the .param values in `params` put in place of the
    deck's own (each must stand on a .param line of the deck, as name=value
    or name = value)."""
    lines = text.splitlines()
    for name, value in (params or {}).items():
        given = rf"(?i)(^|\s){name}\s*=\s*[^\s=]+"
        hits = [k for k, line in enumerate(lines) if line.lower().startswith(".param") and re.search(given, line)]
        if len(hits) != 1:
            raise RecordError(f"the deck has {len(hits)} .param lines for {name}")
        lines[hits[0]] = re.sub(given, rf"\g<1>{name}={value}", lines[hits[0]])
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *lines[1:]]) + "\n"


def ngspice(name, header, netlist, folder, init, params=None):
    """bench/records/NAME.sp, assembled, run in a fresh folder; returns the
    run time in seconds."""
    for need in (header, netlist):
        if not need.is_file():
            raise RecordError(f"missing {need}")
    text = assemble((DECKS / f"{name}.sp").read_text(), header.resolve(), netlist.resolve(), params)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    deck, log = folder / f"{name}.sp", folder / f"{name}.log"
    deck.write_text(text)
    env = dict(os.environ, PDK="ihp-sg13g2", SPICE_USERINIT_DIR=str(init.resolve()), OMP_NUM_THREADS="1")
    began = time.monotonic()
    with open(log, "w") as out:
        code = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=env, stdout=out,
                              stderr=subprocess.STDOUT).returncode
    took = time.monotonic() - began
    if code != 0:
        raise RecordError(f"ngspice exited {code} on {deck}; see {log}")
    check_log(log.read_text(), log)
    return took


def fitted(corner_dir):
    """The fit's own settle_err_pct at this corner, from its log; a fit that
    did not get there did not finish, and its card is not used."""
    log = corner_dir / "command.log"
    if not log.is_file():
        raise RecordError(f"no fit log {log}")
    found = re.findall(r"(?m)^settle_err_pct = (\S+)$", log.read_text())
    if len(found) != 1 or not math.isfinite(float(found[0])):
        raise RecordError(f"{log}: the fit did not finish (no settle_err_pct)")
    for name in ("isle_drive_model.spice", "header.spice", "cells.spice"):
        if not (corner_dir / name).is_file():
            raise RecordError(f"missing {corner_dir / name}")
    return float(found[0])


def telemetry(here, netlist, folder, init, deck, ncycle=None):
    """The telemetry deck on the fit folder's header and the given netlist
    (ncycle cycles if given, else the deck's); its figures as a dict, each
    cycle's also in folder/cycles.csv."""
    took = ngspice("telemetry", here / "header.spice", here / netlist, folder, init,
                   {"ncycle": ncycle} if ncycle else None)
    params = deck_params(deck)
    if ncycle:
        params["ncycle"] = float(ncycle)
    data = raw.read(folder / "telemetry.raw")
    names = ("v(enx)", "v(inpx)", "v(out)", "v(vdd)", "i(vdd)")
    (t, enx, inpx, out, vdd_wave, idd), repeated = distinct(np.real(raw.vec(data, "time")),
                                                            *(np.real(raw.vec(data, n)) for n in names))
    cycles = schedule(t, enx, inpx, out, params, float(np.median(vdd_wave)))
    with open(folder / "cycles.csv", "w") as table:
        table.write("cycle,start_us,inp_v,wake_ns,sample_error_mv\n")
        for k, (start, level, wake, err) in enumerate(cycles):
            table.write(f"{k},{start * 1e6:.3f},{level:.4f},{wake * 1e9:.3f},{err * 1e3:.4f}\n")
    whole, energy, awake, asleep = supply(t, vdd_wave, idd, params)
    return {"params": params, "cycles": cycles, "took": took, "points": len(t), "repeated": repeated,
            "whole": whole, "energy": energy, "awake": awake, "asleep": asleep}

def say(name, value, digits=4):
    if not math.isfinite(value):
        raise RecordError(f"{name} is not finite")
    print(f"{name} = {value:.{digits}g}")


def main(argv=None):
    """For each corner FIT ran, FIT/spec/model/CORNER holds the fitted card,
    the corner's header and the extraction fitted to (cells.spice). Each
    deck of bench/records runs in a folder of its own under DIR; CHOP stays
    at the decks' `.param chop = 0`, on the model as on the transistors.

    noise: the output noise over the sweep at every fitted corner, on the
    model and, to cross-check, the transistors, integrated by ngspice and
    again here (within INTEGRAL_TOL); the source resistor's share and the rest.
    telemetry: at tt, each cycle's wake time and output error at the sample
    instant, and the supply's average current and energy a cycle, on the
    model; its first scan on the transistors, and the model against them.

    Figures print as `name = value`, each cycle's also to
    DIR/telemetry/tt/TAG/cycles.csv; nothing is written outside DIR.
    """
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("fit", type=Path, help="the model bench's run folder (signoff sim ... --out FIT)")
    parser.add_argument("osdi", type=Path, help="the compiled model, build/model/isle_drive.osdi")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "records")
    args = parser.parse_args(argv)

    if not args.osdi.is_file():
        raise RecordError(f"missing {args.osdi}")
    fits = args.fit / "spec" / "model"
    corners = sorted(p.name for p in fits.iterdir() if p.is_dir()) if fits.is_dir() else []
    if "tt" not in corners:
        raise RecordError(f"no fit at tt in {fits}")
    corners.remove("tt")
    corners.insert(0, "tt")
    init = spiceinit(args.out / "init", args.osdi)
    digest = hashlib.sha256(args.osdi.read_bytes()).hexdigest()[:12]
    print(f"fit: {args.fit.resolve()}, corners {', '.join(corners)}; osdi {args.osdi.resolve()} (sha256 {digest})")

    for corner in corners:
        here = fits / corner
        say(f"fit_settle_err_pct_{corner}", fitted(here))
        header = here / "header.spice"
        for tag, netlist in (("model", here / "isle_drive_model.spice"), ("transistors", here / "cells.spice")):
            folder = args.out / "noise" / corner / tag
            ngspice("noise", header, netlist, folder, init)
            got = noise_figures(raw.read(folder / "noise_spectra.raw"), raw.read(folder / "noise_total.raw"))
            print(f"{corner}, {tag}: output noise over {got['f_low']:g} to {got['f_high']:g} Hz, "
                  f"ngspice {1e6 * got['total']:.3f} uV rms, from the spectrum {1e6 * got['total_here']:.3f} uV rms")
            say(f"noise_{tag}_{corner}_uv", 1e6 * got["total"])
            say(f"noise_{tag}_{corner}_source_uv", 1e6 * got["source"])
            say(f"noise_{tag}_{corner}_without_source_uv", 1e6 * got["without_source"])

    # the model's schedule, and its first scan on the transistors beside it:
    # two ngspice runs at a time
    here = fits / "tt"
    deck = (DECKS / "telemetry.sp").read_text()
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = {tag: pool.submit(telemetry, here, netlist, args.out / "telemetry" / "tt" / tag, init, deck, n)
                for tag, netlist, n in (("transistors", "cells.spice", SCAN),
                                        ("model", "isle_drive_model.spice", None))}
        got = {tag: run.result() for tag, run in runs.items()}
    for tag in ("model", "transistors"):
        r = got[tag]
        p = r["params"]
        print(f"telemetry at tt, {tag}: {len(r['cycles'])} cycles of {p['period'] * 1e6:g} us, "
              f"{p['ton'] * 1e6:g} us awake, sample at {p['tadc'] * 1e6:g} us; {r['points']} time points "
              f"({r['repeated']} repeated ones dropped) in {r['took']:.1f} s")
        for level in sorted({round(c[1], 4) for c in r["cycles"]}):
            mine = [c for c in r["cycles"] if round(c[1], 4) == level]
            print(f"{tag}, INP {level:.3f} V, {len(mine)} cycles: wake {min(c[2] for c in mine) * 1e9:.2f} to "
                  f"{max(c[2] for c in mine) * 1e9:.2f} ns, sample error {min(c[3] for c in mine) * 1e3:.3f} to "
                  f"{max(c[3] for c in mine) * 1e3:.3f} mV")
        name = "telemetry" if tag == "model" else "telemetry_transistors"
        wakes, errors = np.array([c[2] for c in r["cycles"]]), np.array([c[3] for c in r["cycles"]])
        say(f"{name}_cycles", len(r["cycles"]))
        say(f"{name}_wake_worst_ns", wakes.max() * 1e9)
        say(f"{name}_wake_mean_ns", wakes.mean() * 1e9)
        say(f"{name}_sample_error_worst_mv", errors[int(np.argmax(np.abs(errors)))] * 1e3)
        say(f"{name}_sample_error_mean_mv", errors.mean() * 1e3)
        say(f"{name}_idd_average_ua", r["whole"] * 1e6)
        say(f"{name}_idd_awake_ua", r["awake"] * 1e6)
        say(f"{name}_idd_asleep_ua", r["asleep"] * 1e6)
        say(f"{name}_energy_per_cycle_nj", r["energy"] * 1e9)
        say(f"{name}_run_s", r["took"], 3)
    # The model against the transistors, cycle by cycle over the first scan
    # (the same levels in the same order); the supply over the whole of each run.
    for name, value in against(got["model"], got["transistors"]).items():
        say(name, value)



if __name__ == "__main__":
    try:
        main()
    except (RecordError, figures.MeasureError, raw.RawError, OSError, KeyError) as error:
        print(f"records failed: {error}", file=sys.stderr)
        sys.exit(1)

"""The datasheet's plots in doc/img, from a sign-off run's bench folders (make plots).

    python3 tools/plots.py build/signoff/isle_drive build/sim.devices doc/img
"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import matplotlib.ticker  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import results  # noqa: E402
from measure import figures, raw  # noqa: E402
from measure.__main__ import POINTS, TEMPS, loop_gain, started  # noqa: E402

SIZE = (6, 4)
DPI = 72
POINT = 2  # INP = 0.225 V, the middle of the input range
BAND = 0.001 * 0.15  # the settle bench's band: 0.1 % of its 0.15 V step
# The settle deck's edges: (name, source edge start, end of its window).
EDGES = (("rise", 1.2e-6, 1.8e-6), ("fall", 1.8e-6, 2.4e-6))
WAKE_AT = 3.0005e-6  # the wake deck's second EN edge, midpoint


def folder(run, bench, corner):
    path = Path(run) / "spec" / bench / corner
    if not path.is_dir():
        raise FileNotFoundError(f"{path}: no such folder (no {bench} bench at {corner} in {run})")
    return path


def read(path):
    if not Path(path).is_file():
        raise FileNotFoundError(f"{path}: no such file")
    return raw.read(path)


def netlist(*folders):
    """'extracted' or 'schematic', from the head of each folder's cells.spice;
    folders that ran on different netlists raise."""
    found = set()
    for path in folders:
        cells = Path(path) / "cells.spice"
        if not cells.is_file():
            raise FileNotFoundError(f"{cells}: no such file")
        found.add("extracted" if "extracted by Magic" in cells.read_text()[:400] else "schematic")
    if len(found) != 1:
        raise ValueError(f"the folders ran on different netlists ({', '.join(sorted(found))}): {folders}")
    return found.pop()


def made_by(run, what="signoff run"):
    """The run's name and date for a plot's foot; each plot's title names its
    bench, corners and netlist."""
    name = results.report(run)["name"] if (Path(run) / "report.json").is_file() else None
    config = f"signoff/{name}.toml" if name else f"{Path(run).name} (signoff sim)"
    return f"{what} {config}, {results.date_text(run)}"


def save(fig, path, foot):
    fig.text(0.005, 0.005, foot, fontsize=6, color="grey")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(path, dpi=DPI)
    plt.close(fig)


def loop(run, out, corners=("tt", "ss_hot", "ff_hot"), point=POINT):
    """loop.png: the loop gain T with each crossing and phase margin."""
    folders = [folder(run, "loop", corner) for corner in corners]
    fig, (mag, phase) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    for corner, path in zip(corners, folders):
        freq, gain = loop_gain(read(path / f"loop_v_{point}.raw"), read(path / f"loop_i_{point}.raw"))
        f_c, pm = figures.crossing(freq, gain)
        line, = mag.semilogx(freq, 20 * np.log10(np.abs(gain)),
                             label=f"{corner}: {f_c / 1e6:.1f} MHz, PM {pm:.1f} deg")
        phase.semilogx(freq, np.degrees(np.unwrap(np.angle(gain))), color=line.get_color())
        mag.plot([f_c], [0], "o", color=line.get_color(), ms=3)
    mag.axhline(0, color="grey", lw=0.5)
    phase.axhline(-180, color="grey", lw=0.5)
    mag.set_ylabel("|T| (dB)")
    phase.set_ylabel("phase of T (deg)")
    phase.set_xlabel("frequency (Hz)")
    mag.legend(fontsize=7)
    mag.set_title(f"Loop gain, loop bench, INP {POINTS[point - 1]} V, {', '.join(corners)}, "
                  f"{netlist(*folders)}", fontsize=8)
    save(fig, Path(out) / "loop.png", made_by(run))


def settling_error(t, v, start, end):
    """(time after the source edge's midpoint, |v - v(end)|) over one edge's window."""
    t, v = np.asarray(t, dtype=float), np.real(np.asarray(v))
    mid = start + 0.5e-9
    final = figures.final_value(t, v, end)
    window = (t >= mid) & (t <= end)
    return t[window] - mid, np.abs(v[window] - final)


def settle(transistors, model, out, title, foot):
    """The settle deck's two raw files, on the transistors and on the model."""
    runs = {"transistors": read(transistors), "model": read(model)}
    fig, axes = plt.subplots(2, 2, figsize=SIZE, sharex="col")
    for k, (edge, start, end) in enumerate(EDGES):
        step, error = axes[0][k], axes[1][k]
        for n, (tag, data) in enumerate(runs.items()):
            t, v = raw.vec(data, "time"), np.real(raw.vec(data, "v(out)"))
            after, dev = settling_error(t, v, start, end)
            ns = figures.settling(t, v, start + 0.5e-9, end, BAND) * 1e9
            shown = after <= 80e-9
            color = f"C{n}"
            if n == 0:
                inp = np.real(raw.vec(data, "v(inpx)"))
                near = (t >= start - 5e-9) & (t <= start + 80e-9)
                step.plot((t[near] - start - 0.5e-9) * 1e9, inp[near], color="grey", lw=0.8, label="source")
            near = (t >= start - 5e-9) & (t <= start + 80e-9)
            step.plot((t[near] - start - 0.5e-9) * 1e9, v[near], color=color, lw=0.9, label=tag)
            error.semilogy(after[shown] * 1e9, np.maximum(dev[shown], 1e-7), color=color, lw=0.9,
                           label=f"{tag}: {ns:.1f} ns")
            error.axvline(ns, color=color, lw=0.5, ls=":")
        error.axhline(BAND, color="k", lw=0.6, ls="--")
        step.set_title(f"{edge}", fontsize=8)
        error.set_xlabel(f"time after the {edge} edge (ns)", fontsize=8)
        error.legend(fontsize=6)
    axes[0][0].set_ylabel("V", fontsize=8)
    axes[1][0].set_ylabel("|OUT - final| (V)", fontsize=8)
    axes[0][0].legend(fontsize=6)
    axes[1][0].text(60, BAND * 1.3, "0.1 %", fontsize=6)
    fig.suptitle(title, fontsize=8)
    save(fig, Path(out) / "settle.png", foot)


def settle_from_run(run, out, corner="tt"):
    """settle.png from the model bench's folder of a run, the settle deck on the
    extracted transistors and on the model; without that folder, raises."""
    path = Path(run) / "spec" / "model" / corner
    if not path.is_dir():
        raise FileNotFoundError(f"{path}: no such folder: the model bench has not run in {run}, "
                                f"so there is no model to plot against the transistors")
    title = (f"0.15 V steps, settle bench deck, {corner}: {netlist(path)} transistors against the "
             f"Verilog-A model (model bench)")
    settle(path / "settle_transistors.raw", path / "settle_model.raw", out, title, made_by(run))


SHARE = re.compile(r"INP ([\d.]+) V, share of the output noise power at 100 kHz: (.+) (\d+(?:\.\d+)?) %")


def noise_shares(log, inp):
    """[(device, percent)] at INP = inp V from the devices post's log, largest first."""
    path = Path(log)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such file")
    shares = []
    for line in path.read_text().splitlines():
        if "share of the output noise power" not in line:
            continue
        match = SHARE.fullmatch(line)
        if not match:
            raise ValueError(f"{path}: share line not parsed: {line!r}")
        if float(match[1]) == inp:
            shares.append((match[2], float(match[3])))
    if not shares:
        raise ValueError(f"{path}: no noise shares at INP {inp} V")
    if sum(share for _, share in shares) > 100.5:
        raise ValueError(f"{path}: the shares at INP {inp} V add up to more than 100 %")
    return sorted(shares, key=lambda item: -item[1])


def noise(run, devices, out, point=POINT, shown=5):
    """noise.png: the input-referred noise at tt with the largest device
    shares at 100 kHz, from the devices bench's run."""
    path = folder(run, "noise", "tt")
    shares_folder = folder(devices, "devices", "tt")
    inp = POINTS[point - 1]
    data = read(path / f"noise_{point}.raw")
    freq, density = np.real(raw.vec(data, "frequency")), np.real(raw.vec(data, "inoise_spectrum"))
    spot = figures.spot(freq, density, 1e5)
    shares = noise_shares(shares_folder / "post.log", inp)
    fig, ax = plt.subplots(figsize=SIZE)
    ax.loglog(freq, density * 1e9, label=f"INP {inp} V, 1 kOhm source included")
    ax.plot([1e5], [spot * 1e9], "o", ms=3, color="C0")
    ax.annotate(f"{spot * 1e9:.1f} nV/rtHz at 100 kHz", (1e5, spot * 1e9), textcoords="offset points",
                xytext=(5, 8), fontsize=7)
    text = "\n".join(f"{device}: {share:.1f} %" for device, share in shares[:shown])
    ax.text(0.98, 0.97, f"share of the noise power at 100 kHz\n(devices bench, tt, "
            f"{netlist(shares_folder)}):\n{text}", transform=ax.transAxes, fontsize=6.5, va="top", ha="right",
            bbox={"facecolor": "white", "edgecolor": "grey", "lw": 0.5})
    ax.yaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    ax.yaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    ax.set_yticks([10, 20, 50, 100, 200])
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("input noise (nV/rtHz)")
    ax.legend(fontsize=7, loc="lower left")
    ax.set_title(f"Input-referred noise, noise bench, tt, {netlist(path)}", fontsize=8)
    save(fig, Path(out) / "noise.png", f"{made_by(run)}; shares: {made_by(devices, 'signoff sim')}")


def relative_to_lowest(crossings):
    """Each crossing as the percentage above the lowest: the largest is
    figures.spread_pct of the same values, (max - min)/min."""
    crossings = np.asarray(crossings, dtype=float)
    figures.spread_pct(crossings)  # raises on values it cannot judge
    return 100 * (crossings / crossings.min() - 1)


def spread_crossings(path, point=POINT):
    """The loop crossing (Hz) at each of the spread bench's temperatures."""
    return [figures.crossing(*loop_gain(read(path / f"spread_v_{k}_{point}.raw"),
                                        read(path / f"spread_i_{k}_{point}.raw")))[0]
            for k in range(1, len(TEMPS) + 1)]


def spread(run, out, limit=8.0, point=POINT):
    """spread.png: the crossing over 0 to 85 C at every corner, as the
    percentage above its lowest, so the row's spread is each curve's height."""
    bench = Path(run) / "spec" / "spread"
    if not bench.is_dir():
        raise FileNotFoundError(f"{bench}: no such folder")
    corners = [c for c in ("tt", "ss_cold", "ss_hot", "ff_hot") if (bench / c).is_dir()]
    if not corners:
        raise FileNotFoundError(f"{bench}: no corner folder")
    folders = [folder(run, "spread", corner) for corner in corners]
    fig, ax = plt.subplots(figsize=SIZE)
    ax.axhspan(0, limit, color="C2", alpha=0.12, lw=0)
    ax.axhline(limit, color="C2", lw=0.8, ls="--", label=f"limit: spread {limit:g} %")
    # Corners that differ only in temperature (ss_cold, ss_hot) give the same
    # sweep: one curve, named by both.
    curves = {}
    for corner, path in zip(corners, folders):
        crossings = tuple(spread_crossings(path, point))
        curves.setdefault(crossings, []).append(corner)
    for crossings, names in curves.items():
        ax.plot(TEMPS, relative_to_lowest(crossings), "o-", ms=3,
                label=f"{' = '.join(names)}: {min(crossings) / 1e6:.1f} MHz lowest, spread "
                      f"{figures.spread_pct(crossings):.2f} %")
    ax.set_xlabel("temperature (C)")
    ax.set_ylabel("crossing above its lowest (%)")
    ax.set_ylim(-0.5, limit + 1.5)
    ax.legend(fontsize=6.5, loc="upper left")
    ax.set_title(f"Loop crossing over temperature, spread bench, INP {POINTS[point - 1]} V, "
                 f"{', '.join(corners)}, {netlist(*folders)}", fontsize=8)
    save(fig, Path(out) / "spread.png", made_by(run))


def wake(run, out):
    """wake.png: the wake from EN (wake bench) and the power-on (startup bench), tt."""
    wake_folder, start_folder = folder(run, "wake", "tt"), folder(run, "startup", "tt")
    fig, (top, bottom) = plt.subplots(2, 1, figsize=SIZE)
    data = read(wake_folder / "wake.raw")
    t = raw.vec(data, "time")
    en, inp, outv = (np.real(raw.vec(data, name)) for name in ("v(enx)", "v(inpx)", "v(out)"))
    ns = started(t, outv, figures.final_value(t, inp, t[-1]), WAKE_AT) * 1e9
    window = (t >= WAKE_AT - 100e-9) & (t <= WAKE_AT + max(2 * ns, 300) * 1e-9)
    after = (t[window] - WAKE_AT) * 1e9
    top.plot(after, en[window] / 5, label="EN / 5", lw=0.9)
    top.plot(after, inp[window], label="INP source", lw=0.9, color="grey")
    top.plot(after, outv[window], label="OUT", lw=0.9)
    top.axvline(ns, color="k", lw=0.5, ls=":")
    top.text(ns, 0.02, f" {ns:.0f} ns to 0.1 %", fontsize=6.5)
    top.set_xlabel("time after EN rises, after 2 us of sleep (ns)", fontsize=8)
    top.set_ylabel("V", fontsize=8)
    top.legend(fontsize=6.5, loc="center right")
    data = read(start_folder / "startup.raw")
    t = raw.vec(data, "time")
    vdd, inp, outv = (np.real(raw.vec(data, name)) for name in ("v(vdd)", "v(inpx)", "v(out)"))
    ns = started(t, outv, figures.final_value(t, inp, t[-1]), 0.0) * 1e9
    window = t <= max(2 * ns, 300) * 1e-9
    bottom.plot(t[window] * 1e9, vdd[window], label="VDD (EN follows)", lw=0.9)
    bottom.plot(t[window] * 1e9, outv[window], label="OUT", lw=0.9, color="C1")
    bottom.axvline(ns, color="k", lw=0.5, ls=":")
    bottom.text(ns, 0.6, f" {ns:.0f} ns to 0.1 %", fontsize=6.5)
    bottom.set_xlabel("time from the start of the 100 ns supply ramp (ns)", fontsize=8)
    bottom.set_ylabel("V", fontsize=8)
    bottom.legend(fontsize=6.5, loc="center right")
    top.set_title(f"Wake from EN (wake bench) and power-on (startup bench), INP 0.3 V, tt, "
                  f"{netlist(wake_folder, start_folder)}", fontsize=8)
    save(fig, Path(out) / "wake.png", made_by(run))


FIGURE = re.compile(r"(\w+) = (\S+)")


def sample_figures(run, bench, name, corner="tt"):
    """{sample: value} of one printed figure, NAME = VALUE in the post log of
    each mismatch sample's folder (CORNER_sample_N) of a bench."""
    bench_folder = Path(run) / "spec" / bench
    got = {}
    for path in bench_folder.glob(f"{corner}_sample_*"):
        log = path / "post.log"
        if not log.is_file():
            raise FileNotFoundError(f"{log}: no such file")
        values = {m[1]: m[2] for m in map(FIGURE.fullmatch, log.read_text().splitlines()) if m}
        if name not in values:
            raise ValueError(f"{log}: no figure {name}")
        got[int(path.name.rsplit("_", 1)[1])] = float(values[name])
    if len(got) < 2:
        raise ValueError(f"{bench_folder}: fewer than two {corner} samples")
    return dict(sorted(got.items()))


def chop(run, out):
    """chop.png: each mismatch sample's offset with CHOP held (offset bench)
    against the mean of its two phases (chop_offset bench), tt."""
    held = sample_figures(run, "offset", "offset_mv")
    pair = sample_figures(run, "chop_offset", "pair_mv")
    if sorted(held) != sorted(pair):
        raise ValueError(f"{run}: the offset and chop_offset benches ran different samples")
    samples = list(held)
    fig, ax = plt.subplots(figsize=SIZE)
    for n, (values, label) in enumerate(((held, "CHOP held (offset bench)"),
                                         (pair, "chopped: the mean of one sample in each phase (chop_offset bench)"))):
        v = np.array([values[k] for k in samples])
        ax.plot(samples, v, "o", ms=3.5, color=f"C{n}",
                label=f"{label}: mean {v.mean():.2f} mV, sigma {v.std(ddof=1) * 1e3:.0f} uV")
        ax.axhline(v.mean(), color=f"C{n}", lw=0.6, ls="--")
    low, high = ax.get_ylim()
    ax.set_ylim(low, high + 0.35 * (high - low))
    ax.set_xlabel("mismatch sample")
    ax.set_ylabel("OUT - INP, settled (mV)")
    ax.legend(fontsize=6.5, loc="upper left")
    ax.set_title(f"Input offset over {len(samples)} mismatch samples, tt, "
                 f"{netlist(folder(run, 'offset', f'tt_sample_{samples[0]}'))}", fontsize=8)
    save(fig, Path(out) / "chop.png", made_by(run))


def main(argv):
    """RUN is a `signoff run signoff/isle_drive.toml` folder, DEVICES_RUN a
    `signoff sim ... devices --schematic` one. Every plot is tried; one that
    cannot be drawn keeps its old PNG and makes the exit non-zero."""
    if len(argv) != 3:
        raise SystemExit("usage: python3 tools/plots.py RUN DEVICES_RUN OUT")
    run, devices, out = Path(argv[0]), Path(argv[1]), Path(argv[2])
    for path in (run, devices):
        if not path.is_dir():
            raise SystemExit(f"plots: {path}: no such run folder")
    out.mkdir(parents=True, exist_ok=True)
    failed = []
    for name, draw in (("loop", lambda: loop(run, out)), ("settle", lambda: settle_from_run(run, out)),
                       ("noise", lambda: noise(run, devices, out)), ("spread", lambda: spread(run, out)),
                       ("wake", lambda: wake(run, out)), ("chop", lambda: chop(run, out))):
        try:
            draw()
            print(f"plots: wrote {out / name}.png")
        except (OSError, ValueError, results.RunError) as error:
            failed.append(f"{name}.png: {error}")
    if failed:
        raise SystemExit("plots: not drawn (the old file, if any, is left as it was):\n  " + "\n  ".join(failed))


if __name__ == "__main__":
    main(sys.argv[1:])

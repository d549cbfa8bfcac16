"""The datasheet's plots, from bench runs at tt:

    python3 tools/plots.py build docs/img      (make plots)

Reads the raw files that `signoff sim signoff/isle_drive.toml BENCH --corner tt
--out build/sim.BENCH` left for the loop, settle, noise and wake benches, and
writes loop.png, settle.png, noise.png and wake.png. Each title names its
bench and corner, and the netlist it ran on (the run folder's cells.spice:
the drawn core's extraction, or the schematic).
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import figures, raw  # noqa: E402
from measure.__main__ import loop_gain  # noqa: E402


def run(build, bench):
    return Path(build) / f"sim.{bench}" / "spec" / bench / "tt"


def netlist(build, bench):
    """'extracted' or 'schematic': what the bench's run simulated."""
    head = (run(build, bench) / "cells.spice").read_text()[:400]
    return "extracted" if "extracted" in head else "schematic"


def save(fig, path):
    fig.tight_layout()
    fig.savefig(path, dpi=72)
    plt.close(fig)


def loop(build, out):
    fig, (mag, phase) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    for n, inp in enumerate((0.15, 0.225, 0.3), 1):
        folder = run(build, "loop")
        freq, gain = loop_gain(raw.read(folder / f"loop_v_{n}.raw"), raw.read(folder / f"loop_i_{n}.raw"))
        f_c, pm = figures.crossing(freq, gain)
        label = f"INP {inp} V: {f_c / 1e6:.1f} MHz, {pm:.1f} deg"
        mag.semilogx(freq, 20 * np.log10(np.abs(gain)), label=label)
        phase.semilogx(freq, np.degrees(np.unwrap(np.angle(gain))))
    mag.axhline(0, color="grey", lw=0.5)
    phase.axhline(-180, color="grey", lw=0.5)
    mag.set_ylabel("|T| (dB)")
    phase.set_ylabel("phase of T (deg)")
    phase.set_xlabel("frequency (Hz)")
    mag.legend(fontsize=8)
    mag.set_title(f"Loop gain (return ratio), loop bench, tt, {netlist(build, 'loop')}")
    save(fig, out / "loop.png")


def settle(build, out):
    data = raw.read(run(build, "settle") / "settle.raw")
    t = raw.vec(data, "time")
    fig, axes = plt.subplots(1, 2, figsize=(7, 3))
    for ax, (edge, start) in zip(axes, (("rise", 1.2e-6), ("fall", 1.8e-6))):
        window = (t >= start - 20e-9) & (t <= start + 200e-9)
        ax.plot((t[window] - start) * 1e9, raw.vec(data, "v(inpx)")[window], label="source")
        ax.plot((t[window] - start) * 1e9, raw.vec(data, "v(out)")[window], label="OUT")
        ax.set_xlabel(f"time after the {edge} edge (ns)")
        ax.set_ylabel("V")
    axes[0].legend(fontsize=8)
    fig.suptitle(f"0.15 V steps through 1 kOhm into 2 pF, settle bench, tt, {netlist(build, 'settle')}", fontsize=9)
    save(fig, out / "settle.png")


def noise(build, out):
    fig, ax = plt.subplots(figsize=(6, 3.2))
    for n, inp in enumerate((0.15, 0.225, 0.3), 1):
        data = raw.read(run(build, "noise") / f"noise_{n}.raw")
        ax.loglog(raw.vec(data, "frequency"), raw.vec(data, "inoise_spectrum") * 1e9, label=f"INP {inp} V")
    ax.axvline(1e5, color="grey", lw=0.5)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("input noise (nV/rtHz)")
    ax.set_title(f"Input-referred noise, 1 kOhm source included, noise bench, tt, {netlist(build, 'noise')}", fontsize=9)
    ax.legend(fontsize=8)
    save(fig, out / "noise.png")


def wake(build, out):
    data = raw.read(run(build, "wake") / "wake.raw")
    t = raw.vec(data, "time")
    window = t >= 2.9e-6
    fig, ax = plt.subplots(figsize=(6, 3))
    ax.plot((t[window] - 3e-6) * 1e9, raw.vec(data, "v(enx)")[window] / 4, label="EN / 4")
    ax.plot((t[window] - 3e-6) * 1e9, raw.vec(data, "v(out)")[window], label="OUT")
    ax.plot((t[window] - 3e-6) * 1e9, raw.vec(data, "v(xdut.pb)")[window] / 4, label="PB / 4")
    ax.set_xlabel("time after EN rises (ns)")
    ax.set_ylabel("V")
    ax.set_title(f"Wake from 2 us of sleep, INP = 0.3 V, wake bench, tt, {netlist(build, 'wake')}", fontsize=9)
    ax.legend(fontsize=8)
    save(fig, out / "wake.png")


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: python3 tools/plots.py BUILD OUT")
    out = Path(argv[1])
    out.mkdir(parents=True, exist_ok=True)
    for plot in (loop, settle, noise, wake):
        plot(argv[0], out)


if __name__ == "__main__":
    main(sys.argv[1:])

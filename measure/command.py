"""Command benches: decks that probe a device, on whichever netlist signoff gives.

`python3 -m measure.command startup` (signoff runs it with cell = isle_drive,
once a corner) simulates bench/startup.sp with the corner's header
($SIGNOFF_HEADER) and netlist ($SIGNOFF_NETLIST), in $SIGNOFF_DIR, and prints
the startup post's figures; `python3 -m measure.command startup_slow` does the
same with bench/startup_slow.sp and the startup_slow post. The startup_release
and startup_slow_release rows need two devices' currents (the start-up
pull-down xms and MB1). On the schematic they have their own names; in a flat
extraction devices are renumbered, so each is found by the nets on its
terminals, which keep the schematic's names there (xbias/pg becomes
xbias_pg). A device drawn in pieces is every piece, and their currents add.
Nothing found, a simulation that fails, or a raw file that is missing fails
the bench.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

from . import __main__ as posts
from . import figures

ROOT = Path(__file__).resolve().parent.parent

# (schematic path, model, drain, gate, source) of the devices the startup post
# reads; nets as the extraction names them. Drain and source may come out
# exchanged, so either order matches.
STARTUP_DEVICES = {
    "kick": ("xbias.xms", "sg13_lv_nmos", "xbias_pg", "xbias_st", "xbias_vd"),
    "branch": ("xbias.xmb1", "sg13_lv_pmos", "xbias_pg", "xbias_pg", "vdd"),
}


def _subcircuit(text, name):
    match = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends", text)
    if not match:
        raise figures.MeasureError(f"the netlist has no subcircuit {name}")
    return match[0]


def find(netlist, model, drain, gate, source):
    """Instance names, inside the flat subcircuit isle_drive, of every `model`
    device whose terminals are drain, gate and source (drain and source in
    either order)."""
    body = re.sub(r"\n\+", " ", _subcircuit(netlist, "isle_drive"))
    found = []
    for line in body.lower().splitlines():
        words = line.split()
        if len(words) > 5 and words[0].startswith("x") and words[5] == model:
            d, g, s = words[1:4]
            if g == gate and {d, s} == {drain, source}:
                found.append(words[0])
    return found


def probes(netlist):
    """{role: [ngspice current vectors]} for STARTUP_DEVICES in this netlist."""
    hierarchical = re.search(r"(?im)^\.subckt\s+isle_bias\s", netlist)
    result = {}
    for role, (path, model, drain, gate, source) in STARTUP_DEVICES.items():
        names = [path] if hierarchical else find(netlist, model, drain, gate, source)
        if not names:
            raise figures.MeasureError(f"no {model} from {drain} to {source} with its gate on {gate}")
        result[role] = [f"@n.xdut.{name}.n{model}[ids]" for name in names]
    return result


def compose(deck, header, netlist, extra_saves):
    """The deck that is run: its title, the header and the netlist included, the
    extra .save lines before its .tran. A .param that the header sets (a sweep's
    --at tramp=...) takes the place of the deck's own default for it, since
    ngspice keeps the last."""
    given = set(re.findall(r"(?im)^\.param\s+(\w+)\s*=", Path(header).read_text()))
    lines = [deck[0], f".include {header}", f".include {netlist}"]
    lines += [line for line in deck[1:] if not ((m := re.match(r"(?i)\.param\s+(\w+)\s*=", line)) and m[1] in given)]
    tran = next(k for k, line in enumerate(lines) if line.lower().startswith(".tran"))
    lines[tran:tran] = [f".save {vector}" for vector in extra_saves]
    return "\n".join(lines) + "\n"


def simulate(deck_name, extra_saves, folder):
    """Run bench/DECK_NAME.sp with the corner's header and netlist and the extra
    .save lines; raise on a failed simulation."""
    deck = (ROOT / "bench" / f"{deck_name}.sp").read_text().splitlines()
    run = folder / "run.sp"
    run.write_text(compose(deck, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], extra_saves))
    with open(folder / "run.log", "w") as log:
        code = subprocess.run(["ngspice", "-b", str(run)], cwd=folder, stdout=log, stderr=subprocess.STDOUT).returncode
    text = (folder / "run.log").read_text()
    failed = r"(?im)^\s*(error|fatal)\b|simulation interrupted|aborted|timestep too small|no such command|" \
             r"undefined parameter|unable to open|could not find a valid modelname"
    if code != 0 or re.search(failed, text):
        raise figures.MeasureError(f"ngspice failed on {run} (exit {code}); see {folder / 'run.log'}")


def probed(deck_name, post, folder):
    """Find the start-up pull-down and MB1, simulate the deck with their
    currents saved, and run its post on them."""
    found = probes(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    for role, vectors in found.items():
        print(f"{role}: {', '.join(vectors)}")
    simulate(deck_name, [v for vectors in found.values() for v in vectors], folder)
    post(folder, kick=found["kick"], branch=found["branch"])


def startup(folder):
    probed("startup", posts.startup, folder)


def startup_slow(folder):
    probed("startup_slow", posts.startup_slow, folder)


COMMANDS = {"startup": startup, "startup_slow": startup_slow}


def main(argv):
    if len(argv) != 1 or argv[0] not in COMMANDS:
        raise SystemExit(f"usage: python3 -m measure.command {{{'|'.join(COMMANDS)}}}")
    COMMANDS[argv[0]](posts.here())


if __name__ == "__main__":
    main(sys.argv[1:])

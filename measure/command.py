"""Command benches: decks that probe a device, on whichever netlist signoff gives.

`python3 -m measure.command {startup|startup_slow|chop_noise}`, once a corner.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import __main__ as posts
from . import chopnoise, figures, raw

ROOT = Path(__file__).resolve().parent.parent

# (schematic path, model, drain, gate, source) of the startup posts' devices,
# nets as the extraction names them (xbias/pg is xbias_pg); drain and source
# may come out exchanged, so either order matches
STARTUP_DEVICES = {
    "kick": ("xbias.xms", "sg13_lv_nmos", "xbias_pg", "xbias_st", "xbias_vd"),
    "branch": ("xbias.xmb1", "sg13_lv_pmos", "xbias_pg", "xbias_pg", "vdd"),
}


def _subcircuit(text, name):
    match = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends", text)
    if not match:
        raise figures.MeasureError(f"the netlist has no subcircuit {name}")
    return match[0]


def net(node):
    """The net of a node: an RC extraction names a net's pieces NET__PIECE."""
    return node.split("__", 1)[0]


def find(netlist, model, drain, gate, source):
    """Instance names, inside the flat subcircuit isle_drive, of every `model`
    device whose terminals are drain, gate and source (drain and source in
    either order)."""
    body = re.sub(r"\n\+", " ", _subcircuit(netlist, "isle_drive"))
    found = []
    for line in body.lower().splitlines():
        words = line.split()
        if len(words) > 5 and words[0].startswith("x") and words[5] == model:
            d, g, s = (net(word) for word in words[1:4])
            if g == gate and {d, s} == {drain, source}:
                found.append(words[0])
    return found


def probes(netlist):
    """{role: [ngspice current vectors]} for STARTUP_DEVICES in this netlist:
    by name on the schematic; in a flat extraction, which renumbers devices,
    by the nets on their terminals. A device drawn in pieces is every piece,
    and their currents add."""
    hierarchical = re.search(r"(?im)^\.subckt\s+isle_bias\s", netlist)
    result = {}
    for role, (path, model, drain, gate, source) in STARTUP_DEVICES.items():
        names = [path] if hierarchical else find(netlist, model, drain, gate, source)
        if not names:
            raise figures.MeasureError(f"no {model} from {drain} to {source} with its gate on {gate}")
        result[role] = [f"@n.xdut.{name}.n{model}[ids]" for name in names]
    return result


def included(deck, header, netlist):
    """The deck's lines with its title first, then the header and the netlist
    included. A .param that the header sets (a sweep's --at tramp=...) takes
    the place of the deck's own default for it, since ngspice keeps the last."""
    given = set(re.findall(r"(?im)^\.param\s+(\w+)\s*=", Path(header).read_text()))
    lines = [deck[0], f".include {header}", f".include {netlist}"]
    return lines + [line for line in deck[1:] if not ((m := re.match(r"(?i)\.param\s+(\w+)\s*=", line))
                                                      and m[1] in given)]


def compose(deck, header, netlist, extra_saves):
    """The deck that is run: the deck included as above, the extra .save lines
    before its .tran."""
    lines = included(deck, header, netlist)
    tran = next(k for k, line in enumerate(lines) if line.lower().startswith(".tran"))
    lines[tran:tran] = [f".save {vector}" for vector in extra_saves]
    return "\n".join(lines) + "\n"


def run(text, folder):
    """Run the deck `text` as run.sp in folder; raise on a failed simulation."""
    deck = folder / "run.sp"
    deck.write_text(text)
    with open(folder / "run.log", "w") as log:
        code = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=log, stderr=subprocess.STDOUT).returncode
    log = (folder / "run.log").read_text()
    failed = r"(?im)^\s*(error|fatal)\b|simulation interrupted|aborted|timestep too small|no such command|" \
             r"undefined parameter|unable to open|could not find a valid modelname|too many args"
    if code != 0 or re.search(failed, log):
        raise figures.MeasureError(f"ngspice failed on {deck} (exit {code}); see {folder / 'run.log'}")


def bench(deck_name):
    return (ROOT / "bench" / f"{deck_name}.sp").read_text().splitlines()


def simulate(deck_name, extra_saves, folder):
    """Run bench/DECK_NAME.sp with the corner's header and netlist and the extra
    .save lines; raise on a failed simulation."""
    run(compose(bench(deck_name), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], extra_saves), folder)


def probed(deck_name, post, folder):
    """Find the start-up pull-down and MB1, simulate the deck with the corner's
    header and netlist and their currents saved, and run its post on them."""
    found = probes(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    for role, vectors in found.items():
        print(f"{role}: {', '.join(vectors)}")
    simulate(deck_name, [v for vectors in found.values() for v in vectors], folder)
    post(folder, kick=found["kick"], branch=found["branch"])


def startup(folder):
    probed("startup", posts.startup, folder)


def startup_slow(folder):
    probed("startup_slow", posts.startup_slow, folder)


# kit devices: kind, and the noisy instance inside the model's subcircuit
KIT = {"sg13_lv_nmos": ("mos", "nsg13_lv_nmos"), "sg13_lv_pmos": ("mos", "nsg13_lv_pmos"),
       "rppd": ("r3", "nr1"), "rsil": ("r3", "nr1"), "rhigh": ("r3", "nr1"), "cap_cmim": ("mim", "r1")}
# the sign run's threshold shift: small against every overdrive, large
# against the operating point's tolerance
SHIFT = 1e-3
# a change of OUT under FLOOR * SHIFT in both phases is no change
FLOOR = 1e-4
# a chopped share between UNCLEAR and 1 - UNCLEAR is neither class
UNCLEAR = 0.05
PHASES = {0: "straight", 1: "crossed"}
# most vectors one ngspice 45 write line takes (1000 did not)
MOST_VECTORS = 800


def _statements(text):
    """Lines of a netlist in lower case, continuations joined, comments, blank
    lines and .control blocks dropped."""
    out, control = [], False
    for line in text.lower().splitlines():
        line = re.split(r"\s[;$]", line)[0].rstrip()
        if line.startswith(".control"):
            control = True
        elif line.startswith(".endc"):
            control = False
        elif control or not line.strip() or line.lstrip().startswith("*"):
            continue
        elif line.startswith("+") and out:
            out[-1] += " " + line[1:]
        else:
            out.append(line.strip())
    return out


def _cells(text):
    """{subcircuit: (ports, statements)} of a netlist, and its top-level statements."""
    cells, top, current = {}, [], None
    for line in _statements(text):
        words = line.split()
        if words[0] == ".subckt":
            if current is not None:
                raise figures.MeasureError(f"a .subckt inside .subckt {current}")
            current = words[1]
            cells[current] = ([w for w in words[2:] if "=" not in w and w != "params:"], [])
        elif words[0] == ".ends":
            current = None
        elif current is not None:
            cells[current][1].append(line)
        else:
            top.append(line)
    return cells, top


def devices(deck, netlist):
    """Every noisy device of the deck (lines) and the netlist (text), flattened:
    [(path, kind, noise instance, nets)], paths and nets as ngspice names
    them (xdut.xs1.xm1, xdut.g1); nets are a MOS's drain, gate, source and
    bulk, None for any other device."""
    cells, _ = _cells(netlist)
    _, top = _cells("\n".join(deck))
    found = []

    def walk(statements, nets, prefix):
        for line in statements:
            words = line.split()
            name, kind = words[0], words[0][0]
            if kind == "x":
                args = [w for w in words[1:] if "=" not in w and w != "params:"]
                model, nodes = args[-1], [nets(n) for n in args[:-1]]
                path = prefix + name
                if model in cells:
                    ports, body = cells[model]
                    if len(ports) != len(nodes):
                        raise figures.MeasureError(f"{path}: {len(nodes)} nodes for {model}'s {len(ports)} ports")
                    local = dict(zip(ports, nodes))
                    walk(body, lambda n, local=local, path=path: local.get(n, n if n == "0" else f"{path}.{n}"),
                         path + ".")
                elif model in KIT:
                    kind_, inner = KIT[model]
                    found.append((path, kind_, inner, tuple(net(n) for n in nodes[:4]) if kind_ == "mos" else None))
                else:
                    raise figures.MeasureError(f"{path}: no noise is known for model {model}")
            elif kind == "r":
                found.append((prefix + name, "r", None, None))
            elif kind in "cl" or (not prefix and kind in "vi"):
                continue
            elif not name.startswith("."):
                raise figures.MeasureError(f"{prefix}{name}: no noise is known for this element")

    walk(top, lambda n: n, "")
    return found


def noise_vectors(device):
    """(total, flicker, let line) of a device as ngspice 45 writes its output
    noise in the noise plot: the PSP MOS's `_flicker` (its channel's; the edge
    transistor's shares the name and is off in the kit), r3_cmc's body 1/f
    noise (a name with spaces, copied by a let), the MIM's series resistor's
    1/f part; a plain resistor has none."""
    path, kind, inner, _ = device
    if kind == "r":
        head, _, name = path.rpartition(".")
        total = f"onoise_r.{head}.{name}" if head else f"onoise_{name}"
        return total, None, None
    if kind == "mos":
        total = f"onoise_n.{path}.{inner}"
        return total, total + "_flicker", None
    if kind == "r3":
        total = f"onoise_n.{path}.{inner}"
        return total, total + "_flicker", f'let {total}_flicker = "{total}_body 1/f noise"'
    total = f"onoise_r.{path}.{inner}"
    return total, total + "_1overf", None


def with_params(deck, values):
    """The deck's lines with each of its `.param NAME = ...` lines in values
    set to the value given; raises unless the deck has each."""
    lines, seen = [], set()
    for line in deck:
        match = re.match(r"(?i)\.param\s+(\w+)\s*=", line)
        if match and match[1].lower() in values:
            seen.add(match[1].lower())
            line = f".param {match[1]} = {values[match[1].lower()]:g}"
        lines.append(line)
    if set(values) - seen:
        raise figures.MeasureError(f"the deck has no .param {', '.join(sorted(set(values) - seen))}")
    return lines


def compose_noise(deck, header, netlist, found, chop=0):
    """The chop_noise deck at the phase chop: the write line of chop_noise_N.raw
    gains every device's output noise and its 1/f part, after the let lines
    that name them; past MOST_VECTORS the rest go to chop_noise_N.2.raw, .3.raw
    and on."""
    lines = included(with_params(deck, {"chop": chop}), header, netlist)
    at = [k for k, line in enumerate(lines) if re.match(r"\s*write\s+chop_noise_\S*\.raw\s", line)]
    if len(at) != 1:
        raise figures.MeasureError("the deck has no single write line of chop_noise_N.raw")
    vectors = [noise_vectors(device) for device in found]
    names = [name for total, flicker, _ in vectors for name in (total, flicker) if name]
    first = MOST_VECTORS - 1  # beside onoise_spectrum
    chunks = [names[:first]] + [names[k:k + MOST_VECTORS] for k in range(first, len(names), MOST_VECTORS)]
    line = lines[at[0]]
    indent = re.match(r"\s*", line)[0]
    target = line.split()[1]
    writes = [line + " " + " ".join(chunks[0])]
    writes += [f"{indent}write {target[:-4]}.{k}.raw " + " ".join(chunk) for k, chunk in enumerate(chunks[1:], 2)]
    lets = [indent + let for _, _, let in vectors if let]
    lines[at[0]:at[0] + 1] = lets + writes
    return "\n".join(lines) + "\n"


def fingers(found):
    """The MOS of found as devices: [[(path, noise instance)]], fingers of one
    device (the same model, gate and bulk, and the same two channel nets)
    together, in the order found."""
    groups = {}
    for path, kind, inner, nets in found:
        if kind == "mos":
            drain, gate, source, bulk = nets
            groups.setdefault((inner, gate, frozenset((drain, source)), bulk), []).append((path, inner))
    return list(groups.values())


SIGN_MARK = "* the shifts and their operating points are added here"


def compose_sign(deck, header, netlist, chop, level, groups=None, nodesets=None):
    """The chop_sign deck at a phase and input level. Without groups: one
    operating point, written to chop_sign.raw. With them: the operating point
    from the nodesets ({node: volts}, the first run's), then each group's
    fingers shifted by SHIFT in turn, each operating point's v(out) printed
    after `shift K` (K = 0 unshifted)."""
    lines = included(with_params(deck, {"chop": chop, "level": level}), header, netlist)
    at = [k for k, line in enumerate(lines) if line.strip() == SIGN_MARK]
    if len(at) != 1:
        raise figures.MeasureError("the chop_sign deck has no single line where the shifts go")
    if groups is None:
        lines[at[0]:at[0] + 1] = ["op", "write chop_sign.raw"]
        return "\n".join(lines) + "\n"
    body = ["op", "echo shift 0", "print v(out)"]
    for k, group in enumerate(groups, 1):
        body += [f"alter @n.{path}.{inner}[delvto] = {SHIFT:g}" for path, inner in group]
        body += ["op", f"echo shift {k}", "print v(out)"]
        body += [f"alter @n.{path}.{inner}[delvto] = 0" for path, inner in group]
    lines[at[0]:at[0] + 1] = body
    control = next(k for k, line in enumerate(lines) if line.lower().startswith(".control"))
    lines[control:control] = [f".nodeset v({node})={volts:.12g}" for node, volts in nodesets.items()]
    return "\n".join(lines) + "\n"


def nodesets(path):
    """{node: volts} of an operating point's raw file, the circuit's nodes only
    (a device's inner nodes, named with #, cannot be set)."""
    data = raw.read(path)
    found = {name[2:-1]: float(np.real(value[0])) for name, value in data.items()
             if name.startswith("v(") and "#" not in name}
    if "out" not in found:
        raise figures.MeasureError(f"{path}: no v(out)")
    return found


def shifted(log, count):
    """[v(out)] after `shift 0` to `shift count` in an ngspice log, in order;
    raises unless each is there once."""
    values, expect = [], None
    for line in log.splitlines():
        if (match := re.match(r"^shift (\d+)$", line.strip())):
            if expect is not None or int(match[1]) != len(values):
                raise figures.MeasureError(f"the sign run's log has shift {match[1]} out of order")
            expect = int(match[1])
        elif (match := re.match(r"^v\(out\) = (\S+)$", line.strip())) and expect is not None:
            values.append(float(match[1]))
            expect = None
    if len(values) != count + 1 or expect is not None:
        raise figures.MeasureError(f"the sign run's log has {len(values)} of its {count + 1} operating points")
    return values


def sign_run(deck, header, netlist, groups, chop, level, folder):
    """OUT's change (V) for each group's threshold shift at a phase and level."""
    folder.mkdir(parents=True, exist_ok=True)
    run(compose_sign(deck, header, netlist, chop, level), folder)
    start = nodesets(folder / "chop_sign.raw")
    shifts = folder / "shifts"
    shifts.mkdir(exist_ok=True)
    run(compose_sign(deck, header, netlist, chop, level, groups, start), shifts)
    out = shifted((shifts / "run.log").read_text(), len(groups))
    if abs(out[0] - start["out"]) > 1e-6:
        raise figures.MeasureError(f"{shifts}: OUT {out[0]:.9g} V from the nodesets, {start['out']:.9g} V before")
    return [value - out[0] for value in out[1:]]


def classes(groups, straight, crossed):
    """[(class, chopped share)] of each group, from OUT's changes in each
    phase: 'no effect' under FLOOR * SHIFT in both phases, else 'chopped' for
    a share of at least 1 - UNCLEAR, 'not chopped' for at most UNCLEAR.
    Raises for a group between the two, and when no group moves OUT at all:
    the shifts did not take."""
    if max(max(abs(d) for d in straight), max(abs(d) for d in crossed)) < FLOOR * SHIFT:
        raise figures.MeasureError(f"no threshold shift moved OUT by {FLOOR * SHIFT * 1e9:g} nV or more")
    result = []
    for group, d0, d1 in zip(groups, straight, crossed):
        share = chopnoise.share(d0, d1)
        if max(abs(d0), abs(d1)) < FLOOR * SHIFT:
            result.append(("no effect", 0.0))
        elif share >= 1 - UNCLEAR:
            result.append(("chopped", share))
        elif share <= UNCLEAR:
            result.append(("not chopped", share))
        else:
            raise figures.MeasureError(f"{group[0][0]} cannot be classed: OUT moves {d0 * 1e6:+.4g} uV straight "
                                       f"and {d1 * 1e6:+.4g} uV crossed (chopped share {share:.3f})")
    return result


def shares(groups, straight, crossed):
    """{path: chopped share} of every finger, its group's share; a group of
    no effect counts as not chopped."""
    return {path: share for group, (_, share) in zip(groups, classes(groups, straight, crossed))
            for path, _ in group}


def averaged(first, second):
    """The mean power of two phases' (freq, spectrum, parts), as densities."""
    if not np.array_equal(first[0], second[0]):
        raise figures.MeasureError("the two phases' noise runs have different frequencies")

    def mean(a, b):
        return None if a is None else np.sqrt((np.asarray(a) ** 2 + np.asarray(b) ** 2) / 2)

    parts = {name: (mean(total, second[2][name][0]), mean(flicker, second[2][name][1]))
             for name, (total, flicker) in first[2].items()}
    return first[0], mean(first[1], second[1]), parts


def _parts(path):
    """chop_noise_N.raw and the files its write line ran on to (.2.raw, ...)."""
    path, paths = Path(path), [Path(path)]
    while (more := path.with_name(f"{path.name[:-4]}.{len(paths) + 1}.raw")).exists():
        paths.append(more)
    return paths


def spectra(path, found):
    """Read chop_noise_N.raw: the frequencies, the total output noise and
    {device path: (total, flicker)}, flicker None for a device with no 1/f
    part. Every vector must be one of a device's, and every device's there."""
    data = {}
    for part in _parts(path):
        more = raw.read(part)
        if "frequency" in data and not np.array_equal(np.real(raw.vec(more, "frequency")),
                                                      np.real(raw.vec(data, "frequency"))):
            raise figures.MeasureError(f"{part}: not the frequencies of {path}")
        data.update(more)
    owner = {}
    for device in found:
        total, flicker, _ = noise_vectors(device)
        owner[total] = (device[0], 0)
        if flicker:
            owner[flicker] = (device[0], 1)
    unknown = [name for name in data if name not in owner and name not in ("frequency", "onoise_spectrum")]
    if unknown:
        raise figures.MeasureError(f"{path}: {', '.join(unknown)}: no device's, inside or outside the choppers")
    missing = [name for name in owner if name not in data]
    if missing:
        raise figures.MeasureError(f"{path}: no vector {', '.join(missing)}")
    parts = {}
    for device in found:
        total, flicker, _ = noise_vectors(device)
        parts[device[0]] = (np.real(data[total]), np.real(data[flicker]) if flicker else None)
    return np.real(raw.vec(data, "frequency")), np.real(raw.vec(data, "onoise_spectrum")), parts


def chop_noise(folder):
    """The sign run in both phases at each input, bench/chop_noise.sp in both
    phases with every noisy device's output noise and 1/f part added to its
    write line, then measure.chopnoise's estimate at each input."""
    deck, sign_deck = bench("chop_noise"), bench("chop_sign")
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    if re.search(r"(?im)^\.param\s+(chop|level)\s*=", Path(header).read_text()):
        raise figures.MeasureError("the header sets chop or level: the bench runs both phases and inputs itself")
    found = devices(deck, Path(netlist).read_text())
    groups = fingers(found)
    nets = {path: terminals for path, kind, _, terminals in found if kind == "mos"}
    print("chop_noise: an estimate from .noise (ngspice has no periodic noise analysis): each device's output "
          f"noise from 1 Hz, the mean of both phases, weighted by the mean of {chopnoise.N} samples at "
          f"{1e-6 / chopnoise.T:g} MS/s, its chopped share by the alternating pattern when chopped; the patterns "
          f"resolved up to {chopnoise.RESOLVED * 1e-6 / chopnoise.T:g} MHz, their mean 1/N above")
    print(f"sign run: each of {len(groups)} MOS ({sum(map(len, groups))} fingers) shifted by "
          f"{SHIFT * 1e3:g} mV in threshold in turn, OUT's change at the operating point in each phase; the "
          "chopped share is (d0 - d1)^2 / (2 (d0^2 + d1^2)), chopped from 0.95, not chopped to 0.05, and a device "
          "between fails the bench; devices without a threshold count as not chopped")
    noise = {}
    for chop, phase in PHASES.items():
        (folder / phase).mkdir(exist_ok=True)
        run(compose_noise(deck, header, netlist, found, chop), folder / phase)
        noise[chop] = [spectra(folder / phase / f"chop_noise_{n}.raw", found) for n in range(1, len(posts.POINTS) + 1)]
    for n, level in enumerate(posts.POINTS, 1):
        changes = {chop: sign_run(sign_deck, header, netlist, groups, chop, level, folder / f"sign_{phase}_{n}")
                   for chop, phase in PHASES.items()}
        chopped = shares(groups, changes[0], changes[1])
        print(f"INP = {level} V point {n}:")
        signs(groups, nets, changes[0], changes[1])
        freq, spectrum, parts = averaged(noise[0][n - 1], noise[1][n - 1])
        figures_, tail = chopnoise.conversion(freq, spectrum, parts, chopped)
        for name in ("chopped_uv", "chopped_white_uv", "chop_ratio", "chop_flicker_pct", "unchopped_uv",
                     "unchopped_white_uv", "unchop_ratio", "unchop_flicker_pct"):
            posts.say(name, figures_[name])
        print(f"f S(f) of the output noise at {freq[-1]:.3g} Hz: {100 * tail:.2f} % of its power within the sweep")


def signs(groups, nets, straight, crossed):
    """The sign run's table: each MOS by its first finger and its nets, OUT's
    change in each phase, its chopped share and class, largest change first."""
    rows = sorted(zip(groups, straight, crossed, classes(groups, straight, crossed)),
                  key=lambda row: -max(abs(row[1]), abs(row[2])))
    for group, d0, d1, (name, share) in rows:
        count = f"{len(group)} finger{'s' if len(group) > 1 else ''}"
        terminals = " ".join(n.removeprefix("xdut.") for n in nets[group[0][0]][:3])
        print(f"sign: {group[0][0]} ({count}; d g s {terminals}): straight {d0 * 1e6:+.4g} uV, "
              f"crossed {d1 * 1e6:+.4g} uV, chopped share {share:.4f}, {name}")
    counted = [name for *_, (name, _) in rows]
    print(f"sign: {counted.count('chopped')} MOS chopped, {counted.count('not chopped')} not chopped, "
          f"{counted.count('no effect')} of no effect (under {FLOOR * SHIFT * 1e9:g} nV in both phases)")


COMMANDS = {"startup": startup, "startup_slow": startup_slow, "chop_noise": chop_noise}


def main(argv):
    if len(argv) != 1 or argv[0] not in COMMANDS:
        raise SystemExit(f"usage: python3 -m measure.command {{{'|'.join(COMMANDS)}}}")
    COMMANDS[argv[0]](posts.here())


if __name__ == "__main__":
    main(sys.argv[1:])

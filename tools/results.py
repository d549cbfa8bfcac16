"""Write the tables of results into README.md from signoff runs (make results).

    python3 tools/results.py build/signoff/isle_drive build/signoff/isle_drive_core
"""

import csv
import datetime
import json
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SIGNOFF = ROOT / "signoff"
BEGIN, END = "<!-- results: begin -->", "<!-- results: end -->"
COLUMNS = ["row", "where", "value", "unit", "netlist"]


class RunError(Exception):
    """A run or a configuration that cannot be read as the tables need."""


def load_toml(path):
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path}: no such file")
    return tomllib.loads(path.read_text())


def config_files(config, signoff=SIGNOFF):
    """The configuration and its included limits file, as parsed TOML."""
    main = load_toml(Path(signoff) / f"{config}.toml")
    files = [main]
    if "include" in main:
        files.insert(0, load_toml(Path(signoff) / Path(main["include"]).name))
    return files


def rows(config, signoff=SIGNOFF):
    """Every [[spec]] row, the locked limits' first, then the configuration's own."""
    return [row for data in config_files(config, signoff) for row in data.get("spec", [])]


def setting(config, key, signoff=SIGNOFF):
    """A top-level key or table (kind, corner, bench, library) of the configuration."""
    found = None
    for data in config_files(config, signoff):
        if key in data:
            found = data[key] if found is None or not isinstance(found, list) else found + data[key]
    return found


def pending(config, signoff=SIGNOFF):
    """{row: reason} from signoff/pending, keys NAME:spec:ROW."""
    reasons = {}
    path = Path(signoff) / "pending"
    if not path.is_file():
        raise RunError(f"{path}: no such file")
    for line in path.read_text().splitlines():
        match = re.match(rf"{re.escape(config)}:spec:(\w+)\s+(.*)", line)
        if match:
            reasons[match[1]] = match[2].strip()
    return reasons


def report(run):
    path = Path(run) / "report.json"
    if not path.is_file():
        raise RunError(f"{path}: no such file (is {run} a signoff run folder?)")
    return json.loads(path.read_text())


def values(run):
    """{row: [(where, value, unit, netlist), ...]} in the order of spec/values.csv."""
    path = Path(run) / "spec" / "values.csv"
    if not path.is_file():
        raise RunError(f"{path}: no such file")
    found = {}
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != COLUMNS:
            raise RunError(f"{path}: header {header}, expected {COLUMNS}")
        for number, entry in enumerate(reader, 2):
            if len(entry) != len(COLUMNS) or not all(entry[:2]) or not entry[4]:
                raise RunError(f"{path}:{number}: line not parsed: {entry}")
            try:
                value = float(entry[2])
            except ValueError:
                raise RunError(f"{path}:{number}: value {entry[2]!r} is not a number") from None
            if not math.isfinite(value):
                raise RunError(f"{path}:{number}: value {entry[2]!r} is not finite")
            found.setdefault(entry[0], []).append((entry[1], value, entry[3], entry[4]))
    return found


def run_date(run):
    """The run's date (UTC): when its spec/values.csv was written."""
    path = Path(run) / "spec" / "values.csv"
    if not path.is_file():
        raise RunError(f"{path}: no such file")
    return datetime.datetime.fromtimestamp(path.stat().st_mtime, datetime.timezone.utc)


def date_text(run):
    return f"{run_date(run):%Y-%m-%d %H:%M} UTC"


def stamp(run):
    """The line that names a run, the same in README.md and doc/datasheet.md.
    report.json holds no date, so the date is run_date's."""
    info = report(run)
    return (f"`signoff run signoff/{info['name']}.toml` of {date_text(run)} "
            f"(signoff {info['version']}, verdict {info['verdict']})")


def checked(run, signoff=SIGNOFF):
    """(configuration name, rows, values, pending reasons, rows not run) of a
    run, after checking that every value belongs to a declared row in that
    row's unit. A row not run has no value and is not pending."""
    config = report(run)["name"]
    declared = rows(config, signoff)
    got = values(run)
    units = {row["name"]: row.get("unit", "") for row in declared}
    for name, entries in got.items():
        if name not in units:
            raise RunError(f"{run}: values.csv has row {name}, which signoff/{config}.toml does not declare")
        for where, _, unit, _ in entries:
            if unit != units[name]:
                raise RunError(f"{run}: row {name} at {where} is in {unit!r}, declared in {units[name]!r}")
    reasons = pending(config, signoff)
    missing = [row["name"] for row in declared if row["name"] not in got and row["name"] not in reasons]
    return config, declared, got, reasons, missing


def netlist_of(config, row, label, signoff=SIGNOFF):
    """What a value was simulated on, in the datasheet's words: signoff labels
    a configuration's own netlists 'configured' or 'layout', which for a
    configuration with a layout is its C-only extraction; the rules bench
    measures the GDS itself."""
    if row["figure"].startswith("rules."):
        return "drawn GDS"
    library = setting(config, "library", signoff) or {}
    if label in ("configured", "layout") and library.get("layout"):
        return "extracted"
    return label


def met(row, value):
    return ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])


def margin(row, value):
    """How far a value lies inside its row's bounds (negative outside): the
    worst value of a row is the one with the least margin."""
    inside = [value - row["min"]] if "min" in row else []
    inside += [row["max"] - value] if "max" in row else []
    return min(inside) if inside else 0.0


def limit_text(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g} {unit}"
    if "min" in row:
        return f">= {row['min']:g} {unit}"
    if "max" in row:
        return f"<= {row['max']:g} {unit}"
    return "none"


def table(run, signoff=SIGNOFF):
    config, declared, got, reasons, missing = checked(run, signoff)
    if missing:
        raise RunError(f"{run}: not run, and not on signoff/pending: {', '.join(missing)}")
    lines = [
        f"From {stamp(run)}, read from {run}; the netlist column says what each value was simulated on.",
        "",
        "| row | limit | at tt | worst over corners | where | netlist | status |",
        "|---|---|---|---|---|---|---|",
    ]
    for row in declared:
        name, limit = row["name"], limit_text(row)
        entries = got.get(name)
        if not entries:
            lines.append(f"| {name} | {limit} | | | | | pending: {reasons[name]} |")
            continue
        at_tt = [value for where, value, _, _ in entries if where.startswith("tt")]
        value, where = min(((value, where) for where, value, _, _ in entries),
                           key=lambda pair: margin(row, pair[0]) if "min" in row or "max" in row else -pair[0])
        status = "measured" if "min" not in row and "max" not in row else ("met" if met(row, value) else "missed")
        status += " (stretch)" if row.get("stretch") else ""
        status += f"; pending: {reasons[name]}" if name in reasons else ""
        bounded = "min" in row or "max" in row
        tt_text = f"{min(at_tt, key=lambda v: margin(row, v)):.4g}" if at_tt and bounded else (
            f"{at_tt[0]:.4g}" if at_tt else "")
        lines.append(f"| {name} | {limit} | {tt_text} | {value:.4g} | {where} | "
                     f"{netlist_of(config, row, entries[0][3], signoff)} | {status} |")
    return "\n".join(lines)


def write_between(path, begin, end, body):
    """Replace the text between the begin and end markers of a file."""
    text = Path(path).read_text()
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise RunError(f"{path}: needs one {begin} before one {end}")
    head, rest = text.split(begin, 1)
    _, tail = rest.split(end, 1)
    Path(path).write_text(f"{head}{begin}\n{body}\n{end}{tail}")


def main(argv):
    """Rewrite the part of README.md between the results markers, a table a
    run. A run or configuration that cannot be read, a value of a row that no
    configuration declares, or a row with no value that is not on
    signoff/pending exits non-zero and writes nothing; a pending row is
    written with its reason."""
    if not argv:
        raise SystemExit("usage: python3 tools/results.py RUN_FOLDER [RUN_FOLDER ...]")
    try:
        tables = "\n\n".join(table(Path(folder)) for folder in argv)
        note = "Generated by tools/results.py from the runs named below. Do not edit by hand."
        write_between(ROOT / "README.md", BEGIN, END, f"{note}\n\n{tables}")
    except RunError as error:
        raise SystemExit(f"results: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])

"""Each row's figure on the C-only extraction beside the RC extraction, as Markdown.
python3 tools/rc_compare.py build/signoff/isle_drive build/signoff/isle_drive_rc (make rc)
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from results import SIGNOFF, RunError, date_text, limit_text, margin, report, rows  # noqa: E402

MARK = 0.1


def compare(c_run, rc_run, signoff=SIGNOFF):
    """(Markdown table, rows with no figure in one of the runs). The rows and
    limits are the C-only configuration's; the change is the RC margin less
    the C-only margin, as a share of the C-only margin (negative: lost)."""
    c_report, rc_report = report(c_run), report(rc_run)
    if rc_report["name"] != c_report["name"] + "_rc":
        raise RunError(f"{rc_run} is a run of {rc_report['name']}, not of {c_report['name']}_rc")
    same_inputs(c_run, c_report, rc_run, rc_report)
    declared = rows(c_report["name"], signoff)
    names = {row["name"] for row in declared}
    for run, info in ((c_run, c_report), (rc_run, rc_report)):
        extra = [key for key in info.get("figures", {}) if key.startswith("spec.") and key[5:] not in names]
        if extra:
            raise RunError(f"{run}: figures of rows not declared by {c_report['name']}: {', '.join(extra)}")
    lines = ["| row | limit | C-only | RC | change / margin | |", "|---|---|---|---|---|---|"]
    missing = []
    for row in declared:
        name = row["name"]
        c, rc = (info.get("figures", {}).get(f"spec.{name}") for info in (c_report, rc_report))
        if c is None or rc is None:
            missing.append(name)
            lines.append(f"| {name} | {limit_text(row)} | {_num(c)} | {_num(rc)} | | missing |")
            continue
        room = margin(row, c)
        if "min" not in row and "max" not in row:
            share, mark = "no limit", ""
        elif room <= 0:
            share, mark = "no margin", "outside"
        else:
            moved = (margin(row, rc) - room) / room
            share, mark = f"{moved:+.1%}", "moved" if abs(moved) > MARK else ""
        lines.append(f"| {name} | {limit_text(row)} | {c:.4g} | {rc:.4g} | {share} | {mark} |")
    return "\n".join(lines), missing


def same_inputs(c_run, c_report, rc_run, rc_report):
    """Both runs read the same GDS, schematics and decks (report.json's sha256s)."""
    c_in, rc_in = c_report.get("inputs"), rc_report.get("inputs")
    for run, found in ((c_run, c_in), (rc_run, rc_in)):
        if not found:
            raise RunError(f"{run}/report.json lists no inputs")
    shared = c_in.keys() & rc_in.keys()
    if not shared:
        raise RunError(f"{c_run} and {rc_run} read no file in common")
    changed = sorted(path for path in shared if c_in[path] != rc_in[path])
    if changed:
        raise RunError(f"{c_run} and {rc_run} read different versions of {', '.join(changed)}")


def _num(value):
    return "" if value is None else f"{value:.4g}"


def main(argv, signoff=SIGNOFF):
    if len(argv) != 2:
        raise SystemExit("usage: python3 tools/rc_compare.py C_RUN RC_RUN")
    try:
        text, missing = compare(*argv, signoff)
        runs = "; ".join(f"{run}: {date_text(run)}, verdict {report(run)['verdict']}" for run in argv)
    except RunError as error:
        raise SystemExit(f"rc_compare: {error}")
    print(f"Runs: {runs}.\n")
    print(text)
    if missing:
        raise SystemExit(f"rc_compare: no figure in one of the runs: {', '.join(missing)}")


if __name__ == "__main__":
    main(sys.argv[1:])

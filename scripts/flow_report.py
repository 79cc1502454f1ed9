"""Figures of the search logic's OpenROAD flow (flow/run.sh).

  python3 scripts/flow_report.py --drc 5_route_drc.rpt report_slow.log report_fast.log

Reads the detailed router's DRC report (one "violation type:" line a
violation; an empty file is none) and one flow/report.tcl log a Liberty
corner, each with exactly one line
    sawxo_report corner=NAME setup_ns=X hold_ns=Y
and one line
    sawxo_report antenna_nets=N
and prints
    drc_violations, antenna_violations (the most of the corners' counts),
    violations (their sum), setup_slack_ns and hold_slack_ns (the worst
    over the corners), and each corner's slacks.
Exits non-zero when a file is missing, a line is missing, repeated or
garbled, two logs name the same corner, or a slack is not a finite number.
"""
import argparse
import math
import os
import re
import sys

TIMING_RE = re.compile(r"^sawxo_report corner=(\S+) setup_ns=(\S+) hold_ns=(\S+)\s*$")
ANTENNA_RE = re.compile(r"^sawxo_report antenna_nets=(\S+)\s*$")


class ReportError(Exception):
    """A report that is missing or can't be read."""


def _read(path):
    if not os.path.isfile(path):
        raise ReportError(f"{path}: missing")
    return open(path, errors="replace").read()


def _number(text, what, path):
    try:
        v = float(text)
    except ValueError:
        raise ReportError(f"{path}: {what} is not a number: {text!r}")
    if not math.isfinite(v):
        raise ReportError(f"{path}: {what} is not finite: {text!r}")
    return v


def count_drc(text):
    """Violations in a detailed-route DRC report: its "violation type:" lines."""
    return sum(1 for ln in text.splitlines() if ln.strip().startswith("violation type:"))


def parse_corner(text, path="report"):
    """One corner's log: (corner, setup_ns, hold_ns, antenna_nets)."""
    if any(ln.startswith("sawxo_report error") for ln in text.splitlines()):
        raise ReportError(f"{path}: the report stopped with an error")
    timing = [TIMING_RE.match(ln) for ln in text.splitlines() if ln.startswith("sawxo_report corner=")]
    ant = [ANTENNA_RE.match(ln) for ln in text.splitlines() if ln.startswith("sawxo_report antenna")]
    if len(timing) != 1 or timing[0] is None:
        raise ReportError(f"{path}: {len(timing)} slack lines or a garbled one, not 1")
    if len(ant) != 1 or ant[0] is None:
        raise ReportError(f"{path}: {len(ant)} antenna lines or a garbled one, not 1")
    corner = timing[0].group(1)
    setup = _number(timing[0].group(2), "setup_ns", path)
    hold = _number(timing[0].group(3), "hold_ns", path)
    n = ant[0].group(1)
    if not n.isdigit():
        raise ReportError(f"{path}: antenna_nets is not a count: {n!r}")
    return corner, setup, hold, int(n)


def figures(drc_text, corner_texts):
    """drc_text: the DRC report; corner_texts: [(path, text)], one a corner.
    Returns an ordered dict of figures."""
    if not corner_texts:
        raise ReportError("no corner report")
    rows = [parse_corner(t, p) for p, t in corner_texts]
    names = [r[0] for r in rows]
    if len(set(names)) != len(names):
        raise ReportError(f"a corner reported twice: {names}")
    drc = count_drc(drc_text)
    ant = max(r[3] for r in rows)
    out = {"drc_violations": drc, "antenna_violations": ant, "violations": drc + ant,
           "setup_slack_ns": min(r[1] for r in rows),
           "hold_slack_ns": min(r[2] for r in rows)}
    for c, s, h, _ in rows:
        out[f"setup_slack_{c}_ns"] = s
        out[f"hold_slack_{c}_ns"] = h
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--drc", required=True)
    ap.add_argument("reports", nargs="+")
    a = ap.parse_args(argv)
    try:
        out = figures(_read(a.drc), [(p, _read(p)) for p in a.reports])
    except ReportError as e:
        print(f"flow_report: {e}", file=sys.stderr)
        return 1
    for k, v in out.items():
        print(f"{k} = {v}" if isinstance(v, int) else f"{k} = {v:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""The logic bench: reset test and self-checking bench of the load-code
search (rtl/sawxo_trim.sv).

  python3 scripts/logic_run.py [--model FILE] [--params FILE] [--gm MODE]
                               [--out DIR] [-j N]

1. Reset test in Icarus (iverilog -g2012, benches/trim_reset_tb.sv):
   prints reset_unknown, the output bits seen unknown after reset.
2. Self-checking bench in Verilator (--binary --timing, benches/trim_tb.sv)
   around the real-number model model/sawxo_xo.sv (--model) with a
   parameter file (--params; the logic bench, which no corner bears on,
   takes tests/cases/sawxo_xo_tt.params, a copy of the model bench's file
   at tt; the search bench, scripts/search_bench.py, writes its own at each
   corner), one run a crystal (CASES: four of the nine crystals within
   +/-20 ppm, all nine running in the search bench, and the edge cases),
   N at once. Prints one line a crystal, then
   failures (failed checks of all runs, a run without its result line
   counting as one) and error_max_ppm (the largest |error| of the crystals
   within +/-20 ppm).
Works in $SIGNOFF_DIR (else build/logic, or --out). Exits non-zero when a
simulator fails to build or run, or a run ends without its result line.
"""
import argparse
import concurrent.futures as cf
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = "rtl/sawxo_trim.sv"
BENCH = "benches/trim_tb.sv"
RESET_BENCH = "benches/trim_reset_tb.sv"
MODEL = "model/sawxo_xo.sv"
PARAMS_TT = "tests/cases/sawxo_xo_tt.params"

# (name, plusargs): nine crystals within +/-20 ppm, uneven values and both
# ends (the search bench, scripts/search_bench.py, runs all nine at every
# corner); one beyond the bank's reach at each end (the bank reaches +25 to
# +50 ppm at code 0 and -36 to -52 ppm at 255 at the model's critical gm, so
# +/-35 ppm is within reach at some corners); xo_clk dead. Two start as a
# held level.
CASES_IN = [
    ("m20", ["+xtal_ppm=-20"]),
    ("m13p7", ["+xtal_ppm=-13.7"]),
    ("m7p1", ["+xtal_ppm=-7.1"]),
    ("m2p3", ["+xtal_ppm=-2.3", "+start_level"]),
    ("0", ["+xtal_ppm=0"]),
    ("3p3", ["+xtal_ppm=3.3"]),
    ("8p9", ["+xtal_ppm=8.9"]),
    ("14p2", ["+xtal_ppm=14.2"]),
    ("20", ["+xtal_ppm=20"]),
]
CASES_EDGE = [
    ("m60", ["+xtal_ppm=-60", "+start_level"]),
    ("60", ["+xtal_ppm=60"]),
    ("dead", ["+xtal_ppm=0", "+dead"]),
]
# The logic bench (one corner's parameters): both ends of the range, the
# held start level and one uneven value, with the three edge cases; the
# nine run in the search bench at each corner
CASES = [c for c in CASES_IN if c[0] in ("m20", "m2p3", "8p9", "20")] + CASES_EDGE

TRIM_RE = re.compile(
    r"^TRIM xtal_ppm=(?P<xtal_ppm>\S+) kind=(?P<kind>in|out|dead) code=(?P<code>\S+)"
    r" best=(?P<best>\S+) error_ppm=(?P<error_ppm>\S+) done_s=(?P<done_s>\S+)"
    r" failures=(?P<failures>\S+)$")


class BenchError(Exception):
    """A simulation that did not build or run, or a report that can't be read."""


def parse_trim(text):
    """The result line of one bench run: a dict, or BenchError when there is
    none, more than one, or a field is not a number."""
    rows = [m for m in (TRIM_RE.match(ln.strip()) for ln in text.splitlines()) if m]
    if len(rows) != 1:
        raise BenchError(f"{len(rows)} result lines (TRIM ...), not 1")
    m = rows[0]
    try:
        out = {"kind": m["kind"],
               "xtal_ppm": float(m["xtal_ppm"]),
               "code": int(m["code"]),
               "best": int(m["best"]),
               "error_ppm": float(m["error_ppm"]),
               "done_s": float(m["done_s"]),
               "failures": int(m["failures"])}
    except ValueError as e:
        raise BenchError(f"garbled result line: {e}")
    if out["failures"] < 0:
        raise BenchError("negative failure count")
    return out


def parse_reset(text):
    """reset_unknown from the Icarus reset test's output."""
    vals = re.findall(r"^reset_unknown = (\d+)\s*$", text, re.M)
    if len(vals) != 1:
        raise BenchError(f"{len(vals)} reset_unknown lines, not 1")
    return int(vals[0])


def summarize(results):
    """results: [(name, dict or None)], None for a run that gave no result.
    Returns (failures, error_max_ppm): all failed checks, a run without a
    result counting as one; the largest |error| of the crystals within
    +/-20 ppm (kind "in"). BenchError when no crystal within range gave a
    result."""
    failures = 0
    errs = []
    for _name, r in results:
        if r is None:
            failures += 1
            continue
        failures += r["failures"]
        if r["kind"] == "in":
            errs.append(abs(r["error_ppm"]))
    if not errs:
        raise BenchError("no crystal within +/-20 ppm gave a result")
    return failures, max(errs)


def run(cmd, log, cwd=ROOT):
    """Runs cmd, its output to log; returns the output."""
    p = subprocess.run(cmd, cwd=cwd, capture_output=True, text=True)
    with open(log, "w") as f:
        f.write(" ".join(cmd) + "\n" + p.stdout + p.stderr)
    if p.returncode != 0:
        raise BenchError(f"{cmd[0]} exited {p.returncode} (see {log})")
    return p.stdout


def run_bench(model, params, gm, out, j, cases):
    """Builds the self-checking bench (Verilator) around MODEL and runs one
    crystal a case, J at once, in OUT. Prints one line a crystal; returns
    [(name, result dict or None)], None for a run without its result line
    (its error printed). BenchError when the bench does not build."""
    os.makedirs(out, exist_ok=True)
    obj = os.path.join(out, "obj")
    try:
        run(["verilator", "--binary", "--timing", "--no-sched-zero-delay", "-Wno-fatal",
             "-Wno-ZERODLY", "--top-module", "trim_tb", "-j", str(j), "-Mdir", obj,
             "-MAKEFLAGS", "OPT_FAST=-O2 OPT_SLOW=-O1 OPT_GLOBAL=-O2",
             BENCH, model, RTL], os.path.join(out, "bench_build.log"))
    except BenchError as e:
        raise BenchError(f"bench build: {e}")
    common = [f"+gm={gm}"] + ([f"+params={params}"] if params else [])

    def one(case):
        name, plus = case
        log = os.path.join(out, f"run_{name}.log")
        try:
            return name, parse_trim(run([os.path.join(obj, "Vtrim_tb")] + plus + common, log)), None
        except BenchError as e:
            return name, None, str(e)

    with cf.ThreadPoolExecutor(max_workers=max(1, j)) as ex:
        done = list(ex.map(one, cases))
    results = []
    for name, r, err in done:
        if err:
            print(f"logic_run: crystal {name}: {err}", file=sys.stderr)
        else:
            print(f"  crystal {r['xtal_ppm']:+7.2f} ppm ({r['kind']}): code {r['code']:3d}, "
                  f"best {r['best']:3d}, error {r['error_ppm']:+.3f} ppm, done after "
                  f"{r['done_s']:.3f} s, failed checks {r['failures']}")
        results.append((name, r))
    return results


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--model", default=MODEL)
    ap.add_argument("--params", default=PARAMS_TT)
    ap.add_argument("--gm", default="env", choices=["ss", "crit", "env"])
    ap.add_argument("--out", default=os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic"))
    ap.add_argument("-j", type=int, default=2)
    a = ap.parse_args(argv)
    out = os.path.abspath(a.out)
    os.makedirs(out, exist_ok=True)
    print(f"model: {a.model}, parameters {a.params}")
    print(f"gm: {a.gm}; crystals: {len(CASES)} runs, {a.j} at once")

    status = 0
    # 1. Reset test, Icarus
    try:
        vvp = os.path.join(out, "reset.vvp")
        run(["iverilog", "-g2012", "-o", vvp, RESET_BENCH, RTL], os.path.join(out, "reset_build.log"))
        text = run(["vvp", "-n", vvp], os.path.join(out, "reset_run.log"))
        print(f"reset_unknown = {parse_reset(text)}")
    except BenchError as e:
        print(f"logic_run: reset test: {e}", file=sys.stderr)
        status = 1

    # 2. Self-checking bench, Verilator
    try:
        results = run_bench(a.model, a.params, a.gm, out, a.j, CASES)
    except BenchError as e:
        print(f"logic_run: {e}", file=sys.stderr)
        return 1
    if any(r is None for _, r in results):
        status = 1
    try:
        failures, err_max = summarize(results)
    except BenchError as e:
        print(f"logic_run: {e}", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    print(f"error_max_ppm = {err_max:.4f}")
    return status


if __name__ == "__main__":
    sys.exit(main())

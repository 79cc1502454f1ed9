"""Search bench: the load-code search (rtl/sawxo_trim.sv) around the
real-number model (model/sawxo_xo.sv) at the run's corner (command bench
`search`, signoff/sawxo.toml; row search_error).

Run by signoff from the project's root, with SIGNOFF_DIR, SIGNOFF_HEADER and
SIGNOFF_NETLIST set; every file is written in SIGNOFF_DIR:

1. The model's parameters from this run's own block simulations at the
   corner (scripts/model_bench.py, block_params: the sustaining two-port,
   both load banks, the limiter); nothing is typed in or kept from the
   model bench's run.
2. The self-checking bench benches/trim_tb.sv in Verilator (the same build
   and runs as the logic bench, scripts/logic_run.py, run_bench) for the
   nine crystals within +/-20 ppm (CASES_IN), the model in its envelope
   mode: the crystal starts from a small amplitude at the small-signal gm's
   frequency and moves to the critical Gm's as the amplitude settles (S1,
   S2); the searched code is judged at the critical Gm (the model's
   settled state), within 3 ppm and at the best code or next to it.
3. Prints error_max_ppm (the largest |error| of the nine) and failures (the
   bench's failed checks, a run without its result counting as one).

Exits non-zero when a simulation fails or a result is missing or garbled.
"""
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import logic_run as lr  # noqa: E402
import model_bench as mb  # noqa: E402
import xomeas as xm  # noqa: E402


def main():
    try:
        folder, header, netlist = mb.signoff_env(("ngspice", "verilator"))
        _prm, params, _off, _xtal = mb.block_params(folder, header, netlist)
        if len(lr.CASES_IN) < 9:
            raise xm.MeasError(f"{len(lr.CASES_IN)} crystals within +/-20 ppm, fewer than nine")
        results = lr.run_bench(lr.MODEL, params, "env", os.path.join(folder, "search"), 2,
                               lr.CASES_IN)
        failures, err_max = lr.summarize(results)
        if any(r is None for _, r in results):
            raise xm.MeasError("a crystal's run gave no result")
    except (xm.MeasError, lr.BenchError, OSError) as e:
        print(f"search_bench: {e}", file=sys.stderr)
        return 1
    print(f"error_max_ppm = {err_max:.4f}")
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

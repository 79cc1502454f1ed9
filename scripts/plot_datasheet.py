"""Draws the datasheet's plots (docs/plots/*.png) from a sign-off run's
folders: python3 scripts/plot_datasheet.py [RUN_DIR] (default
build/signoff/sawxo, the folder of `signoff run signoff/sawxo.toml`)
[LABEL] (the run's date and commit, printed on the plots).

Reads spec/loadcode/CORNER/zx_table.csv (frequency and Rneg per load code)
and spec/osc/tt/osc_wave.txt (the whole circuit's transient). Every figure
is a simulation of the extracted OTA with the other blocks' schematics; the plots
say which run made them.
"""
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import xomeas as xm  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]


def read_codes(path):
    rows = np.genfromtxt(path, delimiter=",", names=True)
    return rows["code"], rows["ppm"], rows["rneg_kohm"]


def main(argv):
    run = argv[1] if len(argv) > 1 else "build/signoff/sawxo"
    out = "docs/plots"
    os.makedirs(out, exist_ok=True)
    # second argument: the run's name for the plots (date, commit)
    label = argv[2] if len(argv) > 2 else run
    src = f"OTA extracted, other blocks schematic; signoff run signoff/sawxo.toml, {label}"

    fig, (a1, a2) = plt.subplots(1, 2, figsize=(8, 3.2))
    for c in CORNERS:
        p = os.path.join(run, "spec", "loadcode", c, "zx_table.csv")
        if not os.path.isfile(p):
            raise SystemExit(f"plot_datasheet: {p} missing")
        code, ppm, rneg = read_codes(p)
        a1.plot(code, ppm, label=c)
        a2.plot(code, rneg, label=c)
    a1.axhspan(-20, 20, color="0.9")
    a1.set_xlabel("load code")
    a1.set_ylabel("frequency error (ppm)")
    a1.set_title("Zero-reactance frequency")
    a2.axhline(200, color="k", lw=0.8, ls="--")
    a2.set_xlabel("load code")
    a2.set_ylabel("Rneg (kOhm)")
    a2.set_title("Negative resistance, bias code 8")
    a1.text(0.02, 0.03, "small-signal gm", transform=a1.transAxes, fontsize=6)
    a1.legend(fontsize=7)
    fig.suptitle(src, fontsize=7)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "load_code.png"), dpi=90)

    p = os.path.join(run, "spec", "osc", "tt", "osc_wave.txt")
    tab = xm.read_table(p, need=["time", "ix", "xin", "xout", "clk"])
    t = tab["time"]
    fig, (b1, b2) = plt.subplots(1, 2, figsize=(8, 3.2))
    tc, amps = xm.cycle_amplitudes(t, tab["ix"])
    b1.plot(tc * 1e3, amps * 1e9, ".", ms=2)
    b1.set_xlabel("time (ms)")
    b1.set_ylabel("motional current amplitude (nA)")
    b1.set_title("Envelope, tt, load code 128")
    m = t > t[-1] - 3 / 32768.0
    b2.plot(t[m] * 1e6, tab["xin"][m], label="XIN")
    b2.plot(t[m] * 1e6, tab["xout"][m], label="XOUT")
    b2.plot(t[m] * 1e6, tab["clk"][m], label="CLK_OUT")
    b2.set_xlabel("time (us)")
    b2.set_ylabel("V")
    b2.set_title("Last three cycles, tt")
    b2.legend(fontsize=7)
    fig.suptitle(src, fontsize=7)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "osc_tt.png"), dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

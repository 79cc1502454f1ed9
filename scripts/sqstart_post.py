"""Post script of the squarer start-up bench (sqstart).

The deck writes sqstart_clk.txt in $SIGNOFF_DIR (wr_singlescale,
wr_vecnames) with the columns time, clk (CLK_OUT) and vddh (V), from
supply-on (t = 0) with the crystal-node sine present from t = 0.

An edge of CLK_OUT is counted with hysteresis: a rise when CLK_OUT crosses
0.7 VDDH coming from below 0.3 VDDH, a fall the other way (VDDH is the final
rail). CLK_OUT follows the crystal from the rise r_i on when every later
interval between rises lies within 0.9-1.1 crystal periods and holds exactly
one fall, the last rise lies within 1.1 periods of the end of the run, and at
least MIN_FOLLOW such cycles follow. Prints

  settle_cycles   crystal cycles from supply-on to that first rise,
                  ceil(r_i * f_xo)

Exits non-zero when the file is missing or garbled, or CLK_OUT never
follows.
"""
import math
import os
import sys

import numpy as np

F_XO = 32768.0
MIN_FOLLOW = 10
COLS = ["time", "clk", "vddh"]


class MeasureError(Exception):
    pass


def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as exc:
        raise MeasureError(f"{path}: not a numeric table ({exc})") from exc
    if data.shape[1] != len(COLS) or data.shape[0] < 100:
        raise MeasureError(f"{path}: expected {len(COLS)} columns and >= 100 rows, "
                           f"got {data.shape}")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: non-finite values or time not increasing")
    return {c: data[:, i] for i, c in enumerate(COLS)}


def edges(t, v, vhigh):
    """Rise and fall times with hysteresis at 0.3 and 0.7 of vhigh."""
    lo, hi = 0.3 * vhigh, 0.7 * vhigh
    rises, falls = [], []
    state = None  # unknown until the signal is below lo or above hi
    for i in range(1, len(t)):
        if state != "high" and v[i - 1] < hi <= v[i]:
            if state == "low":
                rises.append(t[i - 1] + (hi - v[i - 1]) * (t[i] - t[i - 1]) / (v[i] - v[i - 1]))
            state = "high"
        elif state != "low" and v[i - 1] > lo >= v[i]:
            if state == "high":
                falls.append(t[i - 1] + (lo - v[i - 1]) * (t[i] - t[i - 1]) / (v[i] - v[i - 1]))
            state = "low"
        elif state is None:
            state = "low" if v[i] < lo else ("high" if v[i] > hi else None)
    return np.array(rises), np.array(falls)


def settle_cycles(t, clk, vhigh, f=F_XO, min_follow=MIN_FOLLOW):
    """Crystal cycles from t = 0 until CLK_OUT follows every cycle."""
    period = 1.0 / f
    rises, falls = edges(t, clk, vhigh)
    if len(rises) < min_follow + 1:
        raise MeasureError(f"CLK_OUT never follows: {len(rises)} rises in "
                           f"{t[-1] * f:.1f} crystal cycles")
    if t[-1] - rises[-1] > 1.1 * period:
        raise MeasureError("CLK_OUT never follows: it stops toggling "
                           f"{(t[-1] - rises[-1]) * f:.1f} cycles before the end")
    good = np.ones(len(rises) - 1, dtype=bool)
    for j in range(len(rises) - 1):
        dt = rises[j + 1] - rises[j]
        nfall = np.count_nonzero((falls > rises[j]) & (falls < rises[j + 1]))
        good[j] = (0.9 * period <= dt <= 1.1 * period) and nfall == 1
    bad = np.where(~good)[0]
    first = 0 if len(bad) == 0 else bad[-1] + 1
    if len(rises) - 1 - first < min_follow:
        raise MeasureError(f"CLK_OUT never follows: only {len(rises) - 1 - first} "
                           "good cycles at the end of the run")
    return int(math.ceil(rises[first] * f - 1e-9))


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        tab = read_table(os.path.join(folder, "sqstart_clk.txt"))
        vhigh = float(tab["vddh"][-1])
        if not vhigh > 0.5:
            raise MeasureError(f"VDDH at the end is {vhigh} V")
        n = settle_cycles(tab["time"], tab["clk"], vhigh)
    except MeasureError as exc:
        print(f"sqstart_post: {exc}", file=sys.stderr)
        return 1
    print(f"settle_cycles = {n}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

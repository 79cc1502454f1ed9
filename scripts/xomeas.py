"""SAWXO measurements on ngspice output: the crystal's zero-reactance point,
the motional-current envelope, clock edges and mean supply current.

Every function raises MeasError on input it cannot read or a figure it cannot
find; the post scripts turn that into a non-zero exit, so a measurement that
can't run fails.
"""
import math
import os
import re
import sys

import numpy as np

# Crystal bench model (benches/xtal.inc): ECS Inc., "ECS-3X8X, 2X6X, 1X5X
# 32.768 kHz tuning fork" datasheet, column ECS-1X5X, at the worst-case ESR.
XTAL_LM = 9438.89      # H
XTAL_CM = 2.5e-15      # F
XTAL_RM = 40e3         # ohm
F_NOM = 32768.0        # Hz


class MeasError(Exception):
    """A measurement that cannot be made from its input."""


def read_table(path, need=None):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns {column name: numpy array}. A missing file, a missing column, a
    short file or a line that is not all numbers raises MeasError.
    """
    if not os.path.isfile(path):
        raise MeasError(f"{path}: missing")
    with open(path) as fh:
        lines = [ln for ln in fh.read().splitlines() if ln.strip()]
    if len(lines) < 3:
        raise MeasError(f"{path}: fewer than two data rows")
    names = lines[0].split()
    rows = []
    for n, ln in enumerate(lines[1:], start=2):
        parts = ln.split()
        if len(parts) != len(names):
            raise MeasError(f"{path}:{n}: {len(parts)} fields, {len(names)} expected")
        try:
            rows.append([float(p) for p in parts])
        except ValueError:
            raise MeasError(f"{path}:{n}: not a number: {ln.strip()[:60]}")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasError(f"{path}: a value is not finite")
    table = {name: data[:, i] for i, name in enumerate(names)}
    for name in need or []:
        if name not in table:
            raise MeasError(f"{path}: no column {name} (has {', '.join(names)})")
    return table


def motional_z(f, lm=XTAL_LM, cm=XTAL_CM, rm=XTAL_RM):
    """Impedance of the crystal's motional arm at frequency f (Hz)."""
    w = 2 * math.pi * np.asarray(f, dtype=float)
    return rm + 1j * (w * lm - 1.0 / (w * cm))


def zero_reactance(f, zc, lm=XTAL_LM, cm=XTAL_CM, rm=XTAL_RM):
    """Frequency where Im(Z_motional + Z_circuit) = 0, and Rneg there.

    f, zc: an AC sweep of the impedance that the sustaining circuit (C0 and
    pin parasitics included) presents between the crystal pins. Z_circuit
    varies by ohms across the sweep while the motional reactance varies by
    about 4 kOhm per ppm, so Z_circuit is fitted with a low-order polynomial
    and the root of the sum is found by bisection inside the sweep.
    Returns (f0 in Hz, rneg in ohm = -Re Z_circuit(f0)).
    """
    f = np.asarray(f, dtype=float)
    zc = np.asarray(zc, dtype=complex)
    if f.size < 3 or f.size != zc.size:
        raise MeasError("zero_reactance: need three or more sweep points")
    if np.any(np.diff(f) <= 0):
        raise MeasError("zero_reactance: sweep frequencies not increasing")
    fm = 0.5 * (f[0] + f[-1])
    span = f[-1] - f[0]
    x = (f - fm) / span
    deg = min(3, f.size - 1)
    pre = np.polyfit(x, zc.real, deg)
    pim = np.polyfit(x, zc.imag, deg)

    def g(ff):
        return (motional_z(ff, lm, cm, rm).imag
                + np.polyval(pim, (ff - fm) / span))

    lo, hi = f[0], f[-1]
    glo, ghi = g(lo), g(hi)
    if glo == 0:
        hi = lo
    elif ghi == 0:
        lo = hi
    elif (glo > 0) == (ghi > 0):
        raise MeasError(
            f"zero_reactance: no zero between {lo:.3f} and {hi:.3f} Hz "
            f"(reactance {glo:.4g} and {ghi:.4g} ohm)")
    for _ in range(100):
        mid = 0.5 * (lo + hi)
        gm = g(mid)
        if (gm > 0) == (glo > 0):
            lo, glo = mid, gm
        else:
            hi = mid
    f0 = 0.5 * (lo + hi)
    rneg = -float(np.polyval(pre, (f0 - fm) / span))
    return f0, rneg


def y_from_z(z11, z12, z21, z22):
    """The Y matrix of a two-port from its Z matrix: (y11, y12, y21, y22)."""
    det = z11 * z22 - z12 * z21
    return z22 / det, -z12 / det, -z21 / det, z11 / det


def z_from_y(y11, y12, y21, y22):
    """The Z matrix of a two-port from its Y matrix (the same 2 x 2 inverse)."""
    return y_from_z(y11, y12, y21, y22)


def pin_z_from_y(y11, y12, y21, y22, s=1.0):
    """Impedance between the crystal pins (a current into XIN, out of XOUT)
    from the two-port's Y matrix (port 1 XIN, port 2 XOUT, both to ground),
    with the amplifier's transconductance scaled by s.

    The transconductance is the non-reciprocal part of the Y matrix,
    y21 - y12; s scales it and leaves every capacitance and conductance,
    C0 and the OTA's output conductance among them, as it is.
    """
    y21 = y12 + s * (y21 - y12)
    return (y11 + y22 + y12 + y21) / (y11 * y22 - y12 * y21)


def pin_z_from_matrix(z11, z12, z21, z22, s=1.0):
    """pin_z_from_y of the two-port given by its Z matrix."""
    return pin_z_from_y(*y_from_z(z11, z12, z21, z22), s=s)


def compose_codes(y_zero, y_bits):
    """Y matrices of all 256 load codes from code 0 and the eight one-bit
    codes. y_zero and y_bits[k] (code 2^k) are (y11, y12, y21, y22) tuples
    of arrays over one sweep. Each bit is a shunt branch at its pin whose
    operating point follows its own code line alone, so
    Y(code) = Y(0) + sum over its bits of (Y(2^k) - Y(0)).
    Returns a list of 256 such tuples."""
    if len(y_bits) != 8:
        raise MeasError(f"compose_codes: {len(y_bits)} one-bit codes, 8 needed")
    dys = [tuple(yb[i] - y_zero[i] for i in range(4)) for yb in y_bits]
    out = []
    for code in range(256):
        y = [np.array(y_zero[i], dtype=complex) for i in range(4)]
        for k in range(8):
            if code >> k & 1:
                for i in range(4):
                    y[i] = y[i] + dys[k][i]
        out.append(tuple(y))
    return out


def read_zmatrix(path1, path2):
    """A two-port sweep in two files: path1 with 1 A into port 1 (columns
    frequency z11re z11im z21re z21im), path2 with 1 A into port 2 (frequency
    z12re z12im z22re z22im). Returns (f, z11, z12, z21, z22)."""
    t1 = read_table(path1, need=["frequency", "z11re", "z11im", "z21re", "z21im"])
    t2 = read_table(path2, need=["frequency", "z12re", "z12im", "z22re", "z22im"])
    if t1["frequency"].size != t2["frequency"].size or not np.allclose(
            t1["frequency"], t2["frequency"], rtol=1e-12, atol=0):
        raise MeasError(f"{path1}, {path2}: the two sweeps' frequencies differ")

    def c(t, n):
        return t[n + "re"] + 1j * t[n + "im"]
    return t1["frequency"], c(t1, "z11"), c(t2, "z12"), c(t1, "z21"), c(t2, "z22")


def zero_reactance_critical(f, z11, z12, z21, z22, lm=XTAL_LM, cm=XTAL_CM,
                            rm=XTAL_RM):
    """Zero-reactance frequency with the sustaining gm cut to its critical
    value, where the oscillation settles (second review of the plan, case 1).

    In oscillation the amplifier's large-signal Gm falls until the negative
    resistance equals the crystal's Rm; the frequency then lies below the
    small-signal one, the more so the smaller the load. From the two-port's
    Z matrix the transconductance is scaled by s (pin_z_from_matrix) and s
    is bisected until Rneg at the zero of reactance equals rm.
    Returns (f0 in Hz, s = gm_critical/gm).
    """
    f = np.asarray(f, dtype=float)
    zs = [np.asarray(z, dtype=complex) for z in (z11, z12, z21, z22)]
    if f.size < 3 or any(z.size != f.size for z in zs):
        raise MeasError("zero_reactance_critical: need three or more sweep points")

    def at(s):
        return zero_reactance(f, pin_z_from_matrix(*zs, s=s), lm, cm, rm)

    f1, r1 = at(1.0)
    if r1 <= rm:
        raise MeasError(f"zero_reactance_critical: Rneg {r1:.4g} ohm at full gm "
                        f"is not above Rm {rm:.4g} ohm: no oscillation")
    lo, hi = 0.0, 1.0
    for _ in range(50):
        mid = 0.5 * (lo + hi)
        if at(mid)[1] < rm:
            lo = mid
        else:
            hi = mid
    s = 0.5 * (lo + hi)
    return at(s)[0], s


def ppm(f, fref=F_NOM):
    return (np.asarray(f, dtype=float) / fref - 1.0) * 1e6


def load_steps(ppm_by_code):
    """Steps between neighbouring codes, positive where the higher code lowers
    the frequency. Returns (step_max, step_min, range) in ppm."""
    p = np.asarray(ppm_by_code, dtype=float)
    if p.size < 2:
        raise MeasError("load_steps: need two or more codes")
    steps = p[:-1] - p[1:]
    return float(steps.max()), float(steps.min()), float(p[0] - p[-1])


def worst_trim_rneg(ppm_by_code, rneg_by_code, lo=-20.0, hi=20.0):
    """Least negative resistance over the codes whose frequency with the
    nominal crystal lies in [lo, hi] ppm: the codes that trim a crystal from
    -20 to +20 ppm. Returns (rneg, code)."""
    p = np.asarray(ppm_by_code, dtype=float)
    r = np.asarray(rneg_by_code, dtype=float)
    sel = np.nonzero((p >= lo) & (p <= hi))[0]
    if sel.size == 0:
        raise MeasError(f"worst_trim_rneg: no code lies in [{lo}, {hi}] ppm "
                        f"(codes span {p.min():.1f} to {p.max():.1f} ppm)")
    k = sel[np.argmin(r[sel])]
    return float(r[k]), int(k)


def rising_crossings(t, y, level):
    """Times where y crosses level upward, linearly interpolated."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float) - level
    k = np.nonzero((y[:-1] < 0) & (y[1:] >= 0))[0]
    return t[k] - y[k] * (t[k + 1] - t[k]) / (y[k + 1] - y[k])


def cycle_amplitudes(t, y):
    """Half the peak-to-peak of y in each whole cycle between its upward
    crossings of its own mean. Returns (cycle start times, amplitudes)."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    tz = rising_crossings(t, y, float(np.mean(y)))
    if tz.size < 2:
        raise MeasError("cycle_amplitudes: fewer than one whole cycle")
    amps = []
    for a, b in zip(tz[:-1], tz[1:]):
        m = (t >= a) & (t < b)
        if np.count_nonzero(m) < 4:
            raise MeasError("cycle_amplitudes: fewer than four points in a cycle")
        seg = y[m]
        amps.append(0.5 * (seg.max() - seg.min()))
    return tz[:-1], np.array(amps)


def envelope_ratio(t, y, n=20):
    """Mean amplitude of the last n whole cycles over that of the first n."""
    _, amps = cycle_amplitudes(t, y)
    if amps.size < 2 * n:
        raise MeasError(f"envelope_ratio: {amps.size} whole cycles, {2 * n} needed")
    return float(np.mean(amps[-n:]) / np.mean(amps[:n]))


def clock_ratio(t, ix, vclk, vhigh, n=100):
    """Output cycles per crystal cycle over the last n crystal periods.

    Crystal periods run between upward zero crossings of the motional current
    ix; output cycles are upward crossings of vclk through vhigh/2 in that
    window. 1.0 when the output follows every cycle, about 0.5 when it skips
    every other one, 0 when it does not toggle.
    """
    tx = rising_crossings(t, ix, 0.0)
    if tx.size < n + 1:
        raise MeasError(f"clock_ratio: {tx.size} crystal crossings, {n + 1} needed")
    a, b = tx[-(n + 1)], tx[-1]
    tc = rising_crossings(t, vclk, 0.5 * vhigh)
    count = np.count_nonzero((tc >= a) & (tc < b))
    return count / float(n), (a, b)


def duty_cycle(t, v, vhigh, a, b):
    """Share of [a, b] that v spends above vhigh/2, in percent."""
    t = np.asarray(t, dtype=float)
    high = (np.asarray(v, dtype=float) > 0.5 * vhigh).astype(float)
    return 100.0 * window_mean(t, high, a, b)


def window_mean(t, y, a, b):
    """Time average of y over [a, b] (trapezoids on the simulator's points)."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if not (t[0] <= a < b <= t[-1]):
        raise MeasError("window_mean: window outside the waveform")
    m = (t >= a) & (t <= b)
    tt = np.concatenate(([a], t[m], [b]))
    yy = np.concatenate(([np.interp(a, t, y)], y[m], [np.interp(b, t, y)]))
    return float(np.trapezoid(yy, tt) / (b - a))


def zfiles(folder, prefix="z_c"):
    """The impedance sweeps that a deck wrote: {(code, vdd_mV or None): path}."""
    pat = re.compile(re.escape(prefix) + r"(\d+)(?:_v(\d+))?\.txt$")
    found = {}
    if not os.path.isdir(folder):
        raise MeasError(f"{folder}: not a folder")
    for name in os.listdir(folder):
        m = pat.match(name)
        if m:
            key = (int(m.group(1)), int(m.group(2)) if m.group(2) else None)
            found[key] = os.path.join(folder, name)
    if not found:
        raise MeasError(f"{folder}: no {prefix}*.txt impedance sweeps")
    return found


def read_z(path):
    """An impedance sweep: columns frequency, zre, zim."""
    tab = read_table(path, need=["frequency", "zre", "zim"])
    return tab["frequency"], tab["zre"] + 1j * tab["zim"]


def run_figures(prog, measure):
    """Main of a post script: measure($SIGNOFF_DIR) gives {figure: value};
    prints them as `name = value` and returns 0, or prints the MeasError to
    stderr and returns 1."""
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        out = measure(folder)
    except MeasError as e:
        print(f"{prog}: {e}", file=sys.stderr)
        return 1
    for k, v in out.items():
        print(f"{k} = {v:.6g}")
    return 0

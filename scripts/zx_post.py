"""Post script of the impedance-sweep benches (rneg, loadcode, pushing).

The deck writes, in $SIGNOFF_DIR, one AC sweep of the impedance that the
sustaining circuit presents between XIN and XOUT per load code (z_cCODE.txt)
or per load code and VDD (z_cCODE_vMILLIVOLTS.txt). This script finds each
sweep's zero-reactance frequency with the crystal's motional arm, and prints:

  rneg:     rneg_kohm (least Rneg over the swept codes that trim a
            -20..+20 ppm crystal; benches/rneg.sp sweeps codes 0, 255 and
            a bisection for the last code at or above -20 ppm), rneg_code,
            rneg_code0_kohm, rneg_code255_kohm
  loadcode: all 256 codes built from the Z matrices at code 0 and the
            eight one-bit codes (zmN_cCODE.txt; see loadcode()):
            step_max_ppm, step_min_ppm, range_ppm, compose_err_max_ppm
            (largest difference from the floating sweeps the deck also
            made); carry_step_min_ppm, the least step over the carries
            into bits 5 to 7 from the floating sweeps at both codes of
            each (each code simulated whole), and each carry's step
            (carry_step_cCODE_ppm, CODE the upper code); f_code0_ppm, f_code128_ppm, f_code255_ppm, and at codes
            0, 128 and 255 the frequency with the gm cut to its critical
            value (a state of the model, not the settled oscillation):
            f_codeN_crit_ppm; each bit's
            on-minus-off C and G at XIN and XOUT (bitK_dc_xin_ff, ...)
  pushing:  shift_ppm (largest spread across VDD at any code), and the spread
            at each code

It writes the per-code table it used to zx_table.csv beside the sweeps.
Exits non-zero when a sweep is missing or garbled or a root is not found.
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import xomeas as xm  # noqa: E402


def solve_all(files):
    out = {}
    for key, path in sorted(files.items(), key=lambda kv: (kv[0][0], kv[0][1] or 0)):
        f, z = xm.read_z(path)
        f0, rneg = xm.zero_reactance(f, z)
        out[key] = (f0, float(xm.ppm(f0)), rneg)
    return out


def codes_at(res, vdd=None):
    codes = sorted(c for (c, v) in res if v == vdd)
    return codes, [res[(c, vdd)] for c in codes]


def check_rneg_search(codes, ppm, lo=-20.0):
    """The rneg deck sweeps codes 0 and 255 and bisects for the last code at
    or above lo ppm. Fails unless both ends are there and that code is 255
    or its next code was swept and lies below lo: the search found the
    boundary, so the worst trimming code is among the sweeps."""
    if 0 not in codes or 255 not in codes:
        raise xm.MeasError("rneg: sweeps at codes 0 and 255 are needed")
    p = dict(zip(codes, ppm))
    above = [c for c in codes if p[c] >= lo]
    if not above:
        raise xm.MeasError(f"rneg: no swept code lies at or above {lo} ppm")
    b = max(above)
    if b != 255 and (b + 1 not in p or p[b + 1] >= lo):
        raise xm.MeasError(f"rneg: code {b} is the last swept at or above {lo} ppm "
                           f"but code {b + 1} was not swept below it")


BIT_CODES = [1 << k for k in range(8)]
# carries into bits 5 to 7: (lower code, upper code)
CARRIES = [(c - 1, c) for c in range(32, 256, 32)]
CHECK_CODES = sorted({85, 127, 170, 254} | {c for pair in CARRIES for c in pair})


def carry_steps(direct):
    """Each carry's step from the floating sweeps at both its codes,
    positive where the upper code lowers the frequency: {upper code: ppm}.
    loadcode() has checked that every code of CHECK_CODES was swept."""
    return {hi: direct[(lo, None)][1] - direct[(hi, None)][1] for lo, hi in CARRIES}


def loadcode(folder, direct):
    """All 256 codes built from the Z matrices at code 0 and the one-bit
    codes (xomeas.compose_codes), held to the floating sweeps that the deck
    made at those codes and at CHECK_CODES."""
    ymat = {}
    f = None
    for c in [0] + BIT_CODES:
        fc, *z = xm.read_zmatrix(os.path.join(folder, f"zm1_c{c}.txt"),
                                 os.path.join(folder, f"zm2_c{c}.txt"))
        if f is None:
            f = fc
        elif fc.size != f.size or not np.allclose(fc, f, rtol=1e-12, atol=0):
            raise xm.MeasError(f"loadcode: sweep at code {c} has other frequencies")
        ymat[c] = xm.y_from_z(*z)
    ys = xm.compose_codes(ymat[0], [ymat[c] for c in BIT_CODES])
    ppm, rneg = [], []
    for y in ys:
        f0, r = xm.zero_reactance(f, xm.pin_z_from_y(*y))
        ppm.append(float(xm.ppm(f0)))
        rneg.append(r)
    need = [0] + BIT_CODES + CHECK_CODES
    missing = [c for c in need if (c, None) not in direct]
    if missing:
        raise xm.MeasError(f"loadcode: no floating sweep at codes {missing}")
    err = max(abs(ppm[c] - direct[(c, None)][1]) for c in need)
    with open(os.path.join(folder, "zx_table.csv"), "w") as fh:
        fh.write("code,ppm,rneg_kohm\n")
        for c in range(256):
            fh.write(f"{c},{ppm[c]:.4f},{rneg[c] / 1e3:.3f}\n")
    smax, smin, rng = xm.load_steps(ppm)
    print(f"step_max_ppm = {smax:.4f}")
    print(f"step_min_ppm = {smin:.4f}")
    print(f"range_ppm = {rng:.3f}")
    print(f"compose_err_max_ppm = {err:.4f}")
    carries = carry_steps(direct)
    print(f"carry_step_min_ppm = {min(carries.values()):.4f}")
    for hi, step in carries.items():
        print(f"carry_step_c{hi}_ppm = {step:.4f}")
    print(f"f_code0_ppm = {ppm[0]:.3f}")
    print(f"f_code128_ppm = {ppm[128]:.3f}")
    print(f"f_code255_ppm = {ppm[255]:.3f}")
    print(f"rneg_code255_kohm = {rneg[255] / 1e3:.3f}")
    for c in (0, 128, 255):
        fc, s = xm.zero_reactance_critical(f, *xm.z_from_y(*ys[c]))
        print(f"f_code{c}_crit_ppm = {xm.ppm(fc):.3f}")
        print(f"gm_crit_ratio_code{c} = {s:.4f}")
    # each bit's on-minus-off admittance at its pin, at mid-sweep
    mid = f.size // 2
    w = 2 * np.pi * f[mid]
    for k, c in enumerate(BIT_CODES):
        for name, i in (("xin", 0), ("xout", 3)):
            dy = ymat[c][i][mid] - ymat[0][i][mid]
            print(f"bit{k}_dc_{name}_ff = {dy.imag / w * 1e15:.3f}")
            print(f"bit{k}_dg_{name}_ns = {dy.real * 1e9:.4f}")


def main(argv):
    if len(argv) != 2 or argv[1] not in ("rneg", "loadcode", "pushing"):
        print("usage: zx_post.py rneg|loadcode|pushing", file=sys.stderr)
        return 2
    what = argv[1]
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        res = solve_all(xm.zfiles(folder))
        if what == "loadcode":
            # writes its own table of the 256 built codes
            loadcode(folder, res)
            return 0
        with open(os.path.join(folder, "zx_table.csv"), "w") as fh:
            fh.write("code,vdd_mv,f_hz,ppm,rneg_kohm\n")
            for (c, v), (f0, p, r) in sorted(res.items(), key=lambda kv: (kv[0][0], kv[0][1] or 0)):
                fh.write(f"{c},{v if v is not None else ''},{f0:.6f},{p:.4f},{r / 1e3:.3f}\n")
        if what == "rneg":
            codes, vals = codes_at(res)
            ppm = [v[1] for v in vals]
            rneg = [v[2] for v in vals]
            check_rneg_search(codes, ppm)
            r, k = xm.worst_trim_rneg(ppm, rneg)
            byc = dict(zip(codes, rneg))
            print(f"rneg_kohm = {r / 1e3:.3f}")
            print(f"rneg_code = {codes[k]}")
            print(f"rneg_code0_kohm = {byc[0] / 1e3:.3f}")
            print(f"rneg_code255_kohm = {byc[255] / 1e3:.3f}")
        else:
            vdds = sorted({v for (_, v) in res})
            codes = sorted({c for (c, _) in res})
            if None in vdds or len(vdds) < 2:
                raise xm.MeasError("pushing: sweeps need two or more VDD values")
            worst = 0.0
            for c in codes:
                ps = []
                for v in vdds:
                    if (c, v) not in res:
                        raise xm.MeasError(f"pushing: no sweep at code {c}, {v} mV")
                    ps.append(res[(c, v)][1])
                spread = max(ps) - min(ps)
                print(f"shift_code{c}_ppm = {spread:.4f}")
                worst = max(worst, spread)
            print(f"shift_ppm = {worst:.4f}")
    except xm.MeasError as e:
        print(f"zx_post {what}: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

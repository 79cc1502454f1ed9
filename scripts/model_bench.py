"""Model bench: the real-number model model/sawxo_xo.sv against the
transistors, at the run's corner (command bench `model`, signoff/sawxo.toml).

Run by signoff from the project's root, with SIGNOFF_DIR, SIGNOFF_HEADER and
SIGNOFF_NETLIST set; every file is written in SIGNOFF_DIR:

1. Block simulations (ngspice, one thread):
   benches/model_sustain.sp  the sustaining two-port: sawxo_top without its
                             load banks and pin wire estimates, operating
                             point by continuation in the supply, its Z
                             matrix at 32.768 kHz
   benches/model_bank.sp     both load banks at the pins' DC level, code 0
                             and each bit alone
   benches/model_alim.sp     the limiter's DC current-voltage curve (for the
                             envelope's settled amplitude)
2. The model's parameter file, sawxo_xo.params, from those runs and from
   the crystal and board of benches/xtal.inc and the wire estimates of
   circuits/sawxo_top.sp: nothing typed in, nothing kept between runs.
3. The model (Icarus) at every code: benches/model_codes.sv, +gm=ss.
4. The transistors' reference: benches/model_ref.sp, the whole circuit
   swept at codes 0, 255 and each bit alone; each zero of
   Im(Z_motional + Z) with the same motional arm (xomeas.zero_reactance),
   and at codes 0 and 255 the frequency at the critical Gm
   (xomeas.zero_reactance_critical).
5. Prints freq_err_max_ppm (worst |model - transistors| over those codes,
   small-signal gm; freq_err_code is that code), f_codeN_ppm and
   f_codeN_model_ppm (codes 0 and 255, transistors and model),
   f_codeN_crit_ppm and f_codeN_crit_model_ppm (the same at the critical
   Gm), freq_crit_err_max_ppm, gm_crit_ratio_codeN (the model's critical Gm
   over the small-signal gm), gm_us and go_us (the sustaining two-port's
   Re(y21 - y12) and Re y22), amp_settled_mv (the envelope's settled XIN
   amplitude) and op_offset_mv (|XIN - XOUT| at the sustain deck's
   operating point). Each run also leaves model_compare.csv.

Exits non-zero when a simulation fails or a file is missing or garbled.
"""
import math
import os
import re
import shutil
import subprocess
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import xomeas as xm  # noqa: E402

REF_CODES = [0, 1, 2, 4, 8, 16, 32, 64, 128, 255]
CRIT_CODES = [0, 255]
BIT_CODES = [1 << k for k in range(8)]
PINS = ("xin", "xout")
AMP_CODE = 128          # the code of the settled-amplitude estimate (osc benches)
PARAM_FILE = "sawxo_xo.params"

# ---------------------------------------------------------------- netlists

_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
           "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    """A SPICE number with its scale suffix ('2.5f', '40k', '1Meg')."""
    m = re.fullmatch(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*",
                     text.strip().lower())
    if not m:
        raise xm.MeasError(f"not a SPICE number: {text!r}")
    return float(m.group(1)) * _SUFFIX.get(m.group(2) or "", 1.0)


def joined_lines(text):
    """Netlist lines with '+' continuations joined, comments dropped."""
    out = []
    for ln in text.splitlines():
        s = ln.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+"):
            if not out:
                raise xm.MeasError("continuation line with nothing to continue")
            out[-1] += " " + s[1:].strip()
        else:
            out.append(s)
    return out


def crystal_from_inc(text):
    """The crystal and board of benches/xtal.inc: xtal_lm, xtal_cm, xtal_rm,
    xtal_c0 (.param lines) and, from the subcircuit xtal_shunt, c_pp (pin to
    pin besides C0) and c_pin_xin, c_pin_xout (pin to ground)."""
    params = {}
    for ln in joined_lines(text):
        m = re.fullmatch(r"\.param\s+(\w+)\s*=\s*(\S+)", ln, re.I)
        if m:
            params[m.group(1).lower()] = spice_number(m.group(2))
    out = {}
    for k in ("xtal_lm", "xtal_cm", "xtal_rm", "xtal_c0"):
        if k not in params:
            raise xm.MeasError(f"xtal.inc: no .param {k}")
        out[k] = params[k]
    lines = joined_lines(text)
    try:
        a = next(i for i, ln in enumerate(lines) if re.match(r"\.subckt\s+xtal_shunt\s", ln, re.I))
    except StopIteration:
        raise xm.MeasError("xtal.inc: no subcircuit xtal_shunt")
    ports = lines[a].split()[2:4]
    across, to_gnd = 0.0, {0: 0.0, 1: 0.0}
    have_c0 = False
    for ln in lines[a + 1:]:
        if ln.lower().startswith(".ends"):
            break
        tok = ln.split()
        if not tok[0].lower().startswith("c") or len(tok) != 4:
            raise xm.MeasError(f"xtal.inc: xtal_shunt holds more than capacitors: {ln}")
        n1, n2, val = tok[1], tok[2], tok[3]
        if val.lower() == "{xtal_c0}":
            v, have_c0 = 0.0, True      # C0 is xtal_c0, held apart
        else:
            v = spice_number(val)
        nodes = {n1, n2}
        if nodes == set(ports):
            across += v
        elif n2 == "0" and n1 in ports:
            to_gnd[ports.index(n1)] += v
        elif n1 == "0" and n2 in ports:
            to_gnd[ports.index(n2)] += v
        else:
            raise xm.MeasError(f"xtal.inc: xtal_shunt capacitor on other nodes: {ln}")
    if not have_c0:
        raise xm.MeasError("xtal.inc: xtal_shunt holds no C0 of {xtal_c0}")
    out["c_pp"] = across
    out["c_pin_xin"] = to_gnd[0]
    out["c_pin_xout"] = to_gnd[1]
    return out


def sustain_top(text):
    """circuits/sawxo_top.sp without its load banks and pin wire estimates.

    Returns (netlist, {"c_wire_xin": F, "c_wire_xout": F}). The subcircuit
    keeps its name and ports; the two sawxo_load_bank instances (one on XIN,
    one on XOUT) and the capacitors CWXIN (XIN to VSS) and CWXOUT (XOUT to
    VSS) are dropped. Anything else missing is an error."""
    lines = joined_lines(text)
    out, banks, wires = [], [], {}
    inside = False
    for ln in lines:
        tok = ln.split()
        low = ln.lower()
        if low.startswith(".subckt sawxo_top"):
            inside = True
        elif low.startswith(".ends"):
            inside = False
        elif inside and tok[0][0] in "xX" and tok[-1].lower() == "sawxo_load_bank":
            banks.append(tok[1].upper())
            continue
        elif inside and tok[0].upper() in ("CWXIN", "CWXOUT"):
            if len(tok) != 4 or tok[2].upper() != "VSS":
                raise xm.MeasError(f"sawxo_top.sp: {tok[0]} not a capacitor to VSS: {ln}")
            if tok[1].upper() != tok[0].upper()[2:]:
                raise xm.MeasError(f"sawxo_top.sp: {tok[0]} not on its pin: {ln}")
            wires["c_wire_" + tok[1].lower()] = spice_number(tok[3])
            continue
        out.append(ln)
    if sorted(banks) != ["XIN", "XOUT"]:
        raise xm.MeasError(f"sawxo_top.sp: load banks on {banks}, one on XIN and one on XOUT expected")
    if sorted(wires) != ["c_wire_xin", "c_wire_xout"]:
        raise xm.MeasError("sawxo_top.sp: wire estimates CWXIN and CWXOUT not both found")
    if not any(ln.lower().startswith(".subckt sawxo_top") for ln in out):
        raise xm.MeasError("sawxo_top.sp: no subcircuit sawxo_top")
    return "\n".join(out) + "\n", wires


def env_without_shunt(text):
    """benches/top_env.inc without its one instance of xtal_shunt (XSH)."""
    lines = text.splitlines()
    keep = [ln for ln in lines if not re.match(r"\s*XSH\s.*\bxtal_shunt\s*$", ln, re.I)]
    if len(lines) - len(keep) != 1:
        raise xm.MeasError(f"top_env.inc: {len(lines) - len(keep)} xtal_shunt instances, 1 expected")
    return "\n".join(keep) + "\n"


def prepare_deck(src, folder, header, netlist):
    """The run's copy of a bench deck, named as the source: the title line,
    then the corner's header and the cells' netlist, then the deck, its
    .include paths made absolute where they name a file beside the source."""
    with open(src) as fh:
        lines = fh.read().splitlines()
    base = os.path.dirname(os.path.abspath(src))
    out = [lines[0], f".include {header}", f".include {netlist}"]
    for ln in lines[1:]:
        m = re.match(r"\.include\s+(\S+)\s*$", ln, re.I)
        if m and not os.path.isabs(m.group(1)):
            p = os.path.normpath(os.path.join(base, m.group(1)))
            if os.path.isfile(p):
                ln = f".include {p}"
        out.append(ln)
    dst = os.path.join(folder, os.path.basename(src))
    with open(dst, "w") as fh:
        fh.write("\n".join(out) + "\n")
    return dst


def run(cmd, folder, log, what):
    """Run a command in folder, its output in log; fail on a non-zero exit."""
    env = dict(os.environ, ROOT=ROOT)
    with open(os.path.join(folder, log), "w") as fh:
        r = subprocess.run(cmd, cwd=folder, stdout=fh, stderr=subprocess.STDOUT, env=env)
    if r.returncode != 0:
        raise xm.MeasError(f"{what} failed (exit {r.returncode}); see {os.path.join(folder, log)}")


def run_ngspice(deck, folder):
    name = os.path.splitext(os.path.basename(deck))[0]
    log = name + ".log"
    run(["ngspice", "-b", os.path.basename(deck)], folder, log, f"ngspice {name}")
    with open(os.path.join(folder, log)) as fh:
        for ln in fh:
            if re.match(r"\s*(error|fatal)\b", ln, re.I) or "simulation(s) aborted" in ln.lower():
                raise xm.MeasError(f"ngspice {name}: {ln.strip()}")


# ------------------------------------------------------------ measurements

def read_op(path):
    """sustain_op.txt: 'sustain_op v_xin v_xout v_ibias'."""
    if not os.path.isfile(path):
        raise xm.MeasError(f"{path}: missing")
    with open(path) as fh:
        tok = fh.read().split()
    if len(tok) != 4 or tok[0] != "sustain_op":
        raise xm.MeasError(f"{path}: not 'sustain_op v_xin v_xout v_ibias'")
    try:
        v = [float(t) for t in tok[1:]]
    except ValueError:
        raise xm.MeasError(f"{path}: not a number")
    if not all(math.isfinite(x) for x in v):
        raise xm.MeasError(f"{path}: a value is not finite")
    return {"v_xin": v[0], "v_xout": v[1], "v_ibias": v[2]}


def mid_index(f, f_meas):
    k = int(np.argmin(np.abs(np.asarray(f) - f_meas)))
    if abs(f[k] - f_meas) > 1e-6 * f_meas:
        raise xm.MeasError(f"no sweep point at {f_meas} Hz")
    return k


def two_port_gc(z1_path, z2_path, f_meas):
    """The sustaining two-port at f_meas as G + jwC: {'y11_g': ..., 'y11_c':
    ...} from its Z matrix (1 A into XIN, then into XOUT)."""
    f, z11, z12, z21, z22 = xm.read_zmatrix(z1_path, z2_path)
    k = mid_index(f, f_meas)
    ys = xm.y_from_z(z11[k], z12[k], z21[k], z22[k])
    w = 2 * math.pi * f[k]
    out = {}
    for name, y in zip(("y11", "y12", "y21", "y22"), ys):
        out[name + "_g"] = float(y.real)
        out[name + "_c"] = float(y.imag / w)
    return out


def bank_gc(folder, f_meas):
    """Both banks at f_meas from bank_cCODE.txt (codes 0 and 1, 2 ... 128):
    each pin's code-0 admittance and each bit's own admittance on and off,
    as G and C. A bit's own admittance is jwC_K a, a = 1 - v(B_K)/v(PAD)
    (the share of the pin's voltage across its capacitor), so with
    dY = Y(2^K) - Y(0): jwC_K = dY / (a_on - a_off), on = jwC_K a_on,
    off = jwC_K a_off, and on - off = dY exactly."""
    cols = ["frequency", "y1re", "y1im", "y2re", "y2im"]
    cols += [f"a{p}{k}{part}" for p in (1, 2) for k in range(8) for part in ("re", "im")]
    tabs = {}
    for c in [0] + BIT_CODES:
        tabs[c] = xm.read_table(os.path.join(folder, f"bank_c{c}.txt"), need=cols)
    k = mid_index(tabs[0]["frequency"], f_meas)
    w = 2 * math.pi * tabs[0]["frequency"][k]
    for c, t in tabs.items():
        if abs(t["frequency"][k] - tabs[0]["frequency"][k]) > 1e-9:
            raise xm.MeasError(f"bank_c{c}.txt: other frequencies than code 0")
    out = {}
    for p, pin in ((1, "xin"), (2, "xout")):
        def y(c):
            return complex(tabs[c][f"y{p}re"][k], tabs[c][f"y{p}im"][k])

        def a(c, bit):
            return complex(tabs[c][f"a{p}{bit}re"][k], tabs[c][f"a{p}{bit}im"][k])
        y0 = y(0)
        out[f"bank_{pin}_g0"] = y0.real
        out[f"bank_{pin}_c0"] = y0.imag / w
        for bit in range(8):
            dy = y(1 << bit) - y0
            da = a(1 << bit, bit) - a(0, bit)
            if abs(da) < 1e-3:
                raise xm.MeasError(f"bank {pin} bit {bit}: its node moves by {abs(da):.2g} "
                                   "of the pin voltage between on and off")
            jwc = dy / da
            on, off = jwc * a(1 << bit, bit), jwc * a(0, bit)
            out[f"bank_{pin}_bit{bit}_on_g"] = on.real
            out[f"bank_{pin}_bit{bit}_on_c"] = on.imag / w
            out[f"bank_{pin}_bit{bit}_off_g"] = off.real
            out[f"bank_{pin}_bit{bit}_off_c"] = off.imag / w
    return out


# ------------------------------------------ the model's equations in Python
# (as in model/sawxo_xo.sv; used here for the settled-amplitude estimate)

def circuit_y(prm, f, code, s=1.0, g_across=0.0):
    """Y matrix (y11, y12, y21, y22) of the circuit at the pins at frequency
    f, load code, transconductance scale s, plus a conductance g_across
    between the pins."""
    w = 2 * math.pi * f
    y11 = prm["y11_g"] + 1j * w * prm["y11_c"]
    y12 = prm["y12_g"] + 1j * w * prm["y12_c"]
    y21 = y12 + s * (prm["y21_g"] + 1j * w * prm["y21_c"] - y12)
    y22 = prm["y22_g"] + 1j * w * prm["y22_c"]
    for pin in PINS:
        g, c = prm[f"bank_{pin}_g0"], prm[f"bank_{pin}_c0"]
        for k in range(8):
            if code >> k & 1:
                g += prm[f"bank_{pin}_bit{k}_on_g"] - prm[f"bank_{pin}_bit{k}_off_g"]
                c += prm[f"bank_{pin}_bit{k}_on_c"] - prm[f"bank_{pin}_bit{k}_off_c"]
        yb = g + 1j * w * (c + prm[f"c_pin_{pin}"] + prm[f"c_wire_{pin}"])
        if pin == "xin":
            y11 = y11 + yb
        else:
            y22 = y22 + yb
    yx = g_across + 1j * w * (prm["xtal_c0"] + prm["c_pp"])
    return y11 + yx, y12 - yx, y21 - yx, y22 + yx


def zero_of_reactance(prm, code, s=1.0, g_across=0.0):
    """(f0, Rneg, Vout/Vin) at the zero of Im(Z_motional + Z) between fs and
    1.01 fs, by bisection."""
    lm, cm = prm["xtal_lm"], prm["xtal_cm"]
    fs = 1 / (2 * math.pi * math.sqrt(lm * cm))

    def zmat(f):
        return xm.z_from_y(*circuit_y(prm, f, code, s, g_across))

    def x(f):
        z11, z12, z21, z22 = zmat(f)
        w = 2 * math.pi * f
        return w * lm - 1 / (w * cm) + ((z11 + z22 - z12 - z21)).imag

    lo, hi = fs, 1.01 * fs
    if not (x(lo) < 0 < x(hi)):
        raise xm.MeasError(f"no zero of reactance at code {code}")
    for _ in range(80):
        mid = 0.5 * (lo + hi)
        if x(mid) < 0:
            lo = mid
        else:
            hi = mid
    f0 = 0.5 * (lo + hi)
    z11, z12, z21, z22 = zmat(f0)
    vin, vout = z11 - z12, z21 - z22
    return f0, -(vin - vout).real, vout / vin


def describing_g(v, i, amp):
    """Fundamental conductance of an odd-ish element with DC curve i(v)
    driven by amp sin(theta): (1/(pi amp)) integral of i(amp sin) sin."""
    v = np.asarray(v, float)
    i = np.asarray(i, float)
    if amp <= 0 or amp > min(-v[0], v[-1]):
        raise xm.MeasError(f"describing_g: amplitude {amp} outside the curve")
    th = np.linspace(0, 2 * np.pi, 1025)[:-1]
    vs = amp * np.sin(th)
    return float(np.mean(np.interp(vs, v, i) * np.sin(th)) * 2 / amp)


def settled_amplitude(prm, vd, ia, code=AMP_CODE):
    """XIN amplitude at which the limiter's large-signal conductance across
    the pins (its describing-function conductance at the pins' differential
    amplitude, less the small-signal part already in the two-port) brings
    Rneg at the zero of reactance down to Rm, at full gm. Bisection on the
    differential amplitude from 1 mV to the curve's end."""
    vd = np.asarray(vd, float)
    ia = np.asarray(ia, float)
    if vd.size < 5 or np.any(np.diff(vd) <= 0):
        raise xm.MeasError("alim: the voltage sweep is not increasing")
    k0 = int(np.argmin(np.abs(vd)))
    g0 = (ia[k0 + 1] - ia[k0 - 1]) / (vd[k0 + 1] - vd[k0 - 1])
    rm = prm["xtal_rm"]

    def at(d):
        f0, rneg, ratio = zero_of_reactance(prm, code, 1.0, describing_g(vd, ia, d) - g0)
        return rneg - rm, abs(1 - ratio)

    lo, hi = 1e-3, 0.999 * min(-vd[0], vd[-1])
    if at(lo)[0] <= 0:
        raise xm.MeasError("alim: no oscillation at small amplitude (Rneg <= Rm)")
    if at(hi)[0] >= 0:
        raise xm.MeasError(f"alim: Rneg still above Rm at {hi:.3f} V across the pins")
    for _ in range(50):
        mid = 0.5 * (lo + hi)
        if at(mid)[0] > 0:
            lo = mid
        else:
            hi = mid
    d = 0.5 * (lo + hi)
    return d / at(d)[1]


# --------------------------------------------------------------- the model

PARAM_ORDER = (["f_meas_hz", "xtal_lm", "xtal_cm", "xtal_rm", "xtal_c0", "c_pp",
                "c_pin_xin", "c_pin_xout", "c_wire_xin", "c_wire_xout"]
               + [f"{y}_{p}" for y in ("y11", "y12", "y21", "y22") for p in ("g", "c")]
               + [f"bank_{pin}_{p}0" for pin in PINS for p in ("g", "c")]
               + [f"bank_{pin}_bit{k}_{p}" for pin in PINS for k in range(8)
                  for p in ("on_g", "on_c", "off_g", "off_c")]
               + ["amp_settled_v"])


def write_params(path, prm, comment=""):
    missing = [k for k in PARAM_ORDER if k not in prm]
    if missing:
        raise xm.MeasError(f"parameters missing: {missing}")
    with open(path, "w") as fh:
        fh.write("# sawxo_xo parameters, written by scripts/model_bench.py\n")
        for ln in comment.splitlines():
            fh.write(f"# {ln}\n")
        for k in PARAM_ORDER:
            if not math.isfinite(prm[k]):
                raise xm.MeasError(f"parameter {k} is not finite")
            fh.write(f"{k} = {prm[k]:.15e}\n")


def run_model(folder, params, gm="ss", extra=()):
    """Compile model/sawxo_xo.sv with benches/model_codes.sv (Icarus) and
    run it: {code: (f_hz, f_crit_hz, gm_crit_ratio, rneg_ohm)} for the 256
    codes."""
    exe = os.path.join(folder, "model_codes.vvp")
    run(["iverilog", "-g2012", "-o", exe, os.path.join(ROOT, "model", "sawxo_xo.sv"),
         os.path.join(ROOT, "benches", "model_codes.sv")], folder, "model_build.log", "iverilog")
    run(["vvp", "-n", exe, f"+params={os.path.abspath(params)}", f"+gm={gm}", *extra],
        folder, "model_codes.log", "the model (vvp)")
    return read_model_codes(os.path.join(folder, "model_codes.log"))


def read_model_codes(path):
    """The lines of benches/model_codes.sv in a log: {code: (f_hz,
    f_crit_hz, gm_crit_ratio, rneg_ohm)}, all 256 codes."""
    if not os.path.isfile(path):
        raise xm.MeasError(f"{path}: missing")
    with open(path) as fh:
        return read_model_codes_from_text(fh.read(), path)


def read_model_codes_from_text(text, where="model output"):
    pat = re.compile(r"MODEL code (\d+) f_hz (\S+) f_crit_hz (\S+) gm_crit_ratio (\S+) rneg_ohm (\S+)\s*$")
    out = {}
    for ln in text.splitlines():
        m = pat.match(ln.strip())
        if m:
            try:
                vals = tuple(float(m.group(i)) for i in range(2, 6))
            except ValueError:
                raise xm.MeasError(f"{where}: not a number: {ln.strip()}")
            if not all(math.isfinite(v) for v in vals):
                raise xm.MeasError(f"{where}: not finite: {ln.strip()}")
            out[int(m.group(1))] = vals
    if sorted(out) != list(range(256)):
        raise xm.MeasError(f"{where}: {len(out)} codes, 256 expected")
    return out


def freq_err(model_hz, ref_hz, codes):
    """Worst |model - reference| in ppm of 32768 Hz over codes; returns
    (error, code)."""
    missing = [c for c in codes if c not in model_hz or c not in ref_hz]
    if missing or not codes:
        raise xm.MeasError(f"freq_err: no frequency at codes {missing or codes}")
    errs = [(abs(float(xm.ppm(model_hz[c])) - float(xm.ppm(ref_hz[c]))), c) for c in codes]
    return max(errs)


def reference(folder, xtal):
    """Zero-reactance frequency of each reference sweep ref_cCODE.txt, and
    at CRIT_CODES the frequency at the critical Gm from the Z matrix
    (ref_zm1_cCODE.txt, ref_zm2_cCODE.txt). Returns ({code: f}, {code: f})."""
    arm = (xtal["xtal_lm"], xtal["xtal_cm"], xtal["xtal_rm"])
    out, crit = {}, {}
    for c in REF_CODES:
        f, z = xm.read_z(os.path.join(folder, f"ref_c{c}.txt"))
        out[c] = xm.zero_reactance(f, z, *arm)[0]
    for c in CRIT_CODES:
        f, *zm = xm.read_zmatrix(os.path.join(folder, f"ref_zm1_c{c}.txt"),
                                 os.path.join(folder, f"ref_zm2_c{c}.txt"))
        crit[c] = xm.zero_reactance_critical(f, *zm, *arm)[0]
    return out, crit


def read_count(path):
    if not os.path.isfile(path):
        raise xm.MeasError(f"{path}: missing")
    with open(path) as fh:
        tok = fh.read().split()
    try:
        return int(float(tok[0])) if len(tok) == 1 else None
    except ValueError:
        return None


def signoff_env(tools=("ngspice", "iverilog", "vvp")):
    """(folder, header, netlist) of a command bench's run; MeasError when
    signoff's variables are unset or a tool is missing."""
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not (folder and header and netlist):
        raise xm.MeasError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    for tool in tools:
        if shutil.which(tool) is None:
            raise xm.MeasError(f"{tool} not found")
    return folder, header, netlist


def block_params(folder, header, netlist):
    """Steps 1 and 2: the block simulations at the run's corner and the
    model's parameter file written from them. Returns (prm, path of the
    parameter file, op_offset_mv, xtal)."""
    with open(os.path.join(ROOT, "benches", "xtal.inc")) as fh:
        xtal = crystal_from_inc(fh.read())
    with open(os.path.join(ROOT, "circuits", "sawxo_top.sp")) as fh:
        top, wires = sustain_top(fh.read())
    with open(os.path.join(folder, "sustain_top.sp"), "w") as fh:
        fh.write("* circuits/sawxo_top.sp without its load banks and CWXIN, CWXOUT "
                 "(scripts/model_bench.py)\n" + top)
    with open(os.path.join(ROOT, "benches", "top_env.inc")) as fh:
        env = env_without_shunt(fh.read())
    with open(os.path.join(folder, "sustain_env.inc"), "w") as fh:
        fh.write("* benches/top_env.inc without XSH (scripts/model_bench.py)\n" + env)
    benches = os.path.join(ROOT, "benches")

    # 1. block simulations
    deck = prepare_deck(os.path.join(benches, "model_sustain.sp"), folder, header, netlist)
    run_ngspice(deck, folder)
    op = read_op(os.path.join(folder, "sustain_op.txt"))
    op_offset_mv = abs(op["v_xin"] - op["v_xout"]) * 1e3
    if op_offset_mv > 50:
        raise xm.MeasError(f"sustain: |XIN - XOUT| = {op_offset_mv:.1f} mV at the "
                           "operating point: a false operating point")
    with open(os.path.join(folder, "bank_op.inc"), "w") as fh:
        fh.write("* the pins' DC level and the OTA's bias net, from the sustain deck\n")
        fh.write(f".param v_xin = {op['v_xin']:.9e} v_xout = {op['v_xout']:.9e} "
                 f"v_ibias = {op['v_ibias']:.9e}\n")
    for name in ("model_bank.sp", "model_alim.sp"):
        run_ngspice(prepare_deck(os.path.join(benches, name), folder, header, netlist), folder)

    # 2. parameters
    f_meas = 32768.0
    prm = {"f_meas_hz": f_meas}
    prm.update(xtal)
    prm.update(wires)
    prm.update(two_port_gc(os.path.join(folder, "sustain_z1.txt"),
                           os.path.join(folder, "sustain_z2.txt"), f_meas))
    prm.update(bank_gc(folder, f_meas))
    iv = xm.read_table(os.path.join(folder, "alim_iv.txt"), need=["vd", "ia"])
    prm["amp_settled_v"] = settled_amplitude(prm, iv["vd"], iv["ia"])
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    params = os.path.join(folder, PARAM_FILE)
    write_params(params, prm, f"corner {corner}, VDD {os.environ.get('SIGNOFF_VDD', '?')} V, "
                 f"{os.environ.get('SIGNOFF_TEMP', '?')} C")
    return prm, params, op_offset_mv, xtal


def main():
    try:
        folder, header, netlist = signoff_env()
        prm, params, op_offset_mv, xtal = block_params(folder, header, netlist)
        benches = os.path.join(ROOT, "benches")

        # 3. the model
        model = run_model(folder, params, "ss")

        # 4. the transistors
        run_ngspice(prepare_deck(os.path.join(benches, "model_ref.sp"), folder, header, netlist),
                    folder)
        nfalse = read_count(os.path.join(folder, "ref_false.txt"))
        if nfalse != 0:
            raise xm.MeasError(f"reference: {nfalse} sweeps read as loss (a false operating point)")
        ref, ref_crit = reference(folder, xtal)

        # 5. figures
        err, worst = freq_err({c: v[0] for c, v in model.items()}, ref, REF_CODES)
        crit_err, _ = freq_err({c: v[1] for c, v in model.items()}, ref_crit, CRIT_CODES)
    except (xm.MeasError, OSError) as e:
        print(f"model_bench: {e}", file=sys.stderr)
        return 1

    with open(os.path.join(folder, "model_compare.csv"), "w") as fh:
        fh.write("code,model_ppm,transistors_ppm,diff_ppm\n")
        for c in REF_CODES:
            pm, pr = float(xm.ppm(model[c][0])), float(xm.ppm(ref[c]))
            fh.write(f"{c},{pm:.5f},{pr:.5f},{pm - pr:.5f}\n")
    print(f"freq_err_max_ppm = {err:.4f}")
    print(f"freq_err_code = {worst}")
    for c in (0, 255):
        print(f"f_code{c}_ppm = {float(xm.ppm(ref[c])):.4f}")
        print(f"f_code{c}_model_ppm = {float(xm.ppm(model[c][0])):.4f}")
    for c in CRIT_CODES:
        print(f"f_code{c}_crit_ppm = {float(xm.ppm(ref_crit[c])):.4f}")
        print(f"f_code{c}_crit_model_ppm = {float(xm.ppm(model[c][1])):.4f}")
        print(f"gm_crit_ratio_code{c} = {model[c][2]:.5f}")
    print(f"freq_crit_err_max_ppm = {crit_err:.4f}")
    print(f"gm_us = {(prm['y21_g'] - prm['y12_g']) * 1e6:.4f}")
    print(f"go_us = {prm['y22_g'] * 1e6:.5f}")
    print(f"amp_settled_mv = {prm['amp_settled_v'] * 1e3:.2f}")
    print(f"op_offset_mv = {op_offset_mv:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

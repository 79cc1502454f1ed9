"""Tests of the real-number model (model/sawxo_xo.sv) and of the model
bench's measurements (scripts/model_bench.py): known answers tight enough to
catch a factor of 2 or a swapped sign, worst-picks in both orders, and
inputs that must fail. The model runs in Icarus (and once in Verilator); a
missing simulator fails these tests."""
import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
CASES = os.path.join(HERE, "cases")
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import model_bench as mb  # noqa: E402
import xomeas as xm  # noqa: E402

MODEL = os.path.join(ROOT, "model", "sawxo_xo.sv")
CODES_TB = os.path.join(ROOT, "benches", "model_codes.sv")
RUN_TB = os.path.join(CASES, "xo_run_tb.sv")
TT_PARAMS = os.path.join(CASES, "sawxo_xo_tt.params")

LM, CM, RM = 9438.89, 2.5e-15, 40e3


# ------------------------------------------------------------ helpers

@pytest.fixture(scope="module")
def icarus(tmp_path_factory):
    """The model with benches/model_codes.sv and with tests/cases/xo_run_tb.sv,
    compiled by Icarus."""
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus is needed"
    d = tmp_path_factory.mktemp("icarus")
    out = {}
    for name, tb in (("codes", CODES_TB), ("run", RUN_TB)):
        exe = str(d / f"{name}.vvp")
        subprocess.run(["iverilog", "-g2012", "-o", exe, MODEL, tb], check=True)
        out[name] = exe
    return out


def run_vvp(exe, params, *args):
    return subprocess.run(["vvp", "-n", exe, f"+params={params}", *args],
                          capture_output=True, text=True)


def model_codes(icarus, params, gm="ss", *args):
    r = run_vvp(icarus["codes"], params, f"+gm={gm}", *args)
    assert r.returncode == 0, r.stdout + r.stderr
    return mb.read_model_codes_from_text(r.stdout)


def ideal(c1=11.6e-12, c2=11.6e-12, c0=1.2e-12, gm=6.4e-6, go=0.03e-6, lm=LM):
    """Parameters of the architecture's ideal Pierce circuit: y11 = jwC1,
    y22 = jwC2 + go, y21 = gm, y12 = 0, C0 across; nothing else."""
    prm = {k: 0.0 for k in mb.PARAM_ORDER}
    prm.update(f_meas_hz=32768.0, xtal_lm=lm, xtal_cm=CM, xtal_rm=RM, xtal_c0=c0,
               y11_c=c1, y22_c=c2, y22_g=go, y21_g=gm, amp_settled_v=0.15)
    return prm


def write(tmp_path, prm, name="p.params"):
    path = str(tmp_path / name)
    mb.write_params(path, prm)
    return path


def pierce_z(f, c1, c2, c0, gm, go):
    """Architecture, 'Frequency and negative resistance'."""
    w = 2 * math.pi * f
    y1 = 1j * w * c1
    y2 = 1j * w * c2 + go
    return (y1 + y2 + gm) / ((y1 + 1j * w * c0) * (y2 + 1j * w * c0) - 1j * w * c0 * (1j * w * c0 - gm))


def closed_form_f(c1, c2, c0, gm, go, lm=LM):
    """Zero of Im(Z_m + Z) of the closed-form Pierce two-port, by bisection
    in extended precision around the loaded frequency."""
    def x(f):
        w = 2 * math.pi * f
        return w * lm - 1 / (w * CM) + pierce_z(f, c1, c2, c0, gm, go).imag
    fs = 1 / (2 * math.pi * math.sqrt(lm * CM))
    lo, hi = fs, fs * 1.01
    for _ in range(200):
        mid = 0.5 * (lo + hi)
        if x(mid) < 0:
            lo = mid
        else:
            hi = mid
    return 0.5 * (lo + hi)


def ppm_diff(a, b):
    return abs(a / b - 1) * 1e6


# ------------------------------------------- known answers of the model

@pytest.mark.parametrize("gm,go", [(6.4e-6, 0.03e-6), (7.5e-6, 0.3e-6), (0.0, 0.0)])
def test_ideal_parts_reproduce_closed_form(icarus, tmp_path, gm, go):
    prm = ideal(gm=gm, go=go)
    out = model_codes(icarus, write(tmp_path, prm))
    expect = closed_form_f(11.6e-12, 11.6e-12, 1.2e-12, gm, go)
    assert ppm_diff(out[0][0], expect) < 0.01
    # the gm pull is tens of ppm here: the test tells gm from no gm
    if gm:
        assert ppm_diff(out[0][0], closed_form_f(11.6e-12, 11.6e-12, 1.2e-12, 0.0, go)) > 10


def test_no_gm_gives_the_load_capacitance_formula(icarus, tmp_path):
    c1, c2, c0 = 14e-12, 10e-12, 1.2e-12
    out = model_codes(icarus, write(tmp_path, ideal(c1=c1, c2=c2, c0=c0, gm=0.0, go=0.0)))
    fs = 1 / (2 * math.pi * math.sqrt(LM * CM))
    cl = c1 * c2 / (c1 + c2)
    assert ppm_diff(out[0][0], fs * math.sqrt(1 + CM / (c0 + cl))) < 0.01


def test_every_capacitance_path_counts_once(icarus, tmp_path):
    # the node capacitance split over the two-port, the bank at code 0, the
    # bits, the pin and the wire; C0 split into xtal_c0 and c_pp: at code
    # 0b10100101 the model must give the ideal circuit of the total
    prm = ideal(c1=0.0, c2=0.0, c0=0.9e-12, gm=6.4e-6, go=0.03e-6)
    prm.update(c_pp=0.3e-12, y11_c=0.7e-12, y22_c=0.2e-12, c_pin_xin=1.5e-12,
               c_pin_xout=1.4e-12, c_wire_xin=0.1e-12, c_wire_xout=0.15e-12,
               bank_xin_c0=9.0e-12, bank_xout_c0=9.5e-12)
    code = 0b10100101
    c1 = 0.7e-12 + 1.5e-12 + 0.1e-12 + 9.0e-12
    c2 = 0.2e-12 + 1.4e-12 + 0.15e-12 + 9.5e-12
    for k in range(8):
        on, off = 50e-15 * 2 ** k, 3e-15 * (k + 1)
        for pin in ("xin", "xout"):
            prm[f"bank_{pin}_bit{k}_on_c"] = on
            prm[f"bank_{pin}_bit{k}_off_c"] = off
        if code >> k & 1:
            c1 += on - off
            c2 += on - off
    out = model_codes(icarus, write(tmp_path, prm))
    assert ppm_diff(out[code][0], closed_form_f(c1, c2, 1.2e-12, 6.4e-6, 0.03e-6)) < 0.01
    assert ppm_diff(out[0][0], closed_form_f(11.3e-12, 11.25e-12 + 0.0, 1.2e-12, 6.4e-6, 0.03e-6)) < 0.01


def test_crystal_offset_scales_the_frequency(icarus, tmp_path):
    # no gm, ideal capacitors: the loaded frequency scales exactly with fs
    p = write(tmp_path, ideal(gm=0.0, go=0.0))
    f0 = model_codes(icarus, p)[0][0]
    f10 = model_codes(icarus, p, "ss", "+xtal_ppm=10")[0][0]
    fm = model_codes(icarus, p, "ss", "+xtal_ppm=-20")[0][0]
    assert f10 / f0 == pytest.approx(1 + 10e-6, abs=1e-11)
    assert fm / f0 == pytest.approx(1 - 20e-6, abs=1e-11)


def test_critical_gm_meets_rm(icarus, tmp_path):
    # at the critical Gm, Rneg at the zero of reactance is Rm; check with
    # the independent xomeas route (Z from the scaled Y matrix, swept)
    prm = ideal()
    out = model_codes(icarus, write(tmp_path, prm))
    f_crit, s = out[0][1], out[0][2]
    f = np.linspace(32760, 32780, 9)
    w = 2 * np.pi * f
    y = (1j * w * 12.8e-12, -1j * w * 1.2e-12, 6.4e-6 - 1j * w * 1.2e-12,
         1j * w * 12.8e-12 + 0.03e-6)
    f0, rneg = xm.zero_reactance(f, xm.pin_z_from_y(*y, s=s), LM, CM, RM)
    assert rneg == pytest.approx(RM, rel=1e-5)
    assert ppm_diff(f0, f_crit) < 0.01
    # the critical-Gm state lies below the small-signal frequency
    assert out[0][1] < out[0][0] - 10 * 32768e-6
    assert 0.01 < s < 0.5


# -------------------------------------------- planted slips are caught

def test_swapped_gm_sign_is_caught(icarus, tmp_path):
    prm = ideal()
    expect = closed_form_f(11.6e-12, 11.6e-12, 1.2e-12, 6.4e-6, 0.03e-6)
    good = model_codes(icarus, write(tmp_path, prm, "good.params"))
    assert good[0][3] > RM
    prm["y21_g"] = -prm["y21_g"]
    out = model_codes(icarus, write(tmp_path, prm))
    # the gm pull through C0 is mostly even in gm: the frequency moves by
    # 3.5 ppm here (over three times model_match's limit), and the circuit
    # no longer oscillates (Rneg < 0)
    assert ppm_diff(out[0][0], expect) > 3
    assert out[0][3] < 0


def test_factor_two_capacitance_is_caught(icarus, tmp_path):
    expect = closed_form_f(11.6e-12, 11.6e-12, 1.2e-12, 6.4e-6, 0.03e-6)
    for key in ("y11_c", "xtal_c0"):
        prm = ideal()
        prm[key] *= 2
        out = model_codes(icarus, write(tmp_path, prm, key + ".params"))
        assert ppm_diff(out[0][0], expect) > 10, key


def test_slips_in_the_bench_parameters_are_caught(icarus, tmp_path):
    # the tt parameter file against itself, with a swapped transconductance
    # sign and a doubled bank capacitance: far beyond model_match's 1 ppm
    good = model_codes(icarus, TT_PARAMS)
    text = open(TT_PARAMS).read()
    for key, fn in (("y21_g", lambda v: -v), ("bank_xin_c0", lambda v: 2 * v),
                    ("bank_xout_bit7_on_c", lambda v: 2 * v)):
        lines = []
        for ln in text.splitlines():
            if ln.startswith(key + " "):
                ln = f"{key} = {fn(float(ln.split('=')[1])):.15e}"
            lines.append(ln)
        p = tmp_path / f"{key}.params"
        p.write_text("\n".join(lines) + "\n")
        out = model_codes(icarus, str(p))
        err, _ = mb.freq_err({c: v[0] for c, v in out.items()},
                             {c: v[0] for c, v in good.items()}, mb.REF_CODES)
        assert err > 5, key


# ------------------------------------- the parameter file must be whole

def _tt_lines():
    return open(TT_PARAMS).read().splitlines()


@pytest.mark.parametrize("case", ["missing_file", "missing_key", "not_a_number", "trailing",
                                  "nan", "empty_value", "unknown_key", "twice", "no_plusarg",
                                  "bad_gm", "bad_ppm"])
def test_bad_parameter_file_fails(icarus, tmp_path, case):
    lines = _tt_lines()
    args = []
    path = tmp_path / "p.params"
    if case == "missing_key":
        lines = [ln for ln in lines if not ln.startswith("y22_g ")]
    elif case == "not_a_number":
        lines = [("xtal_rm = forty" if ln.startswith("xtal_rm ") else ln) for ln in lines]
    elif case == "trailing":
        lines = [("xtal_rm = 4e4ohm" if ln.startswith("xtal_rm ") else ln) for ln in lines]
    elif case == "nan":
        lines = [("y21_g = nan" if ln.startswith("y21_g ") else ln) for ln in lines]
    elif case == "empty_value":
        lines = [("y21_g =" if ln.startswith("y21_g ") else ln) for ln in lines]
    elif case == "unknown_key":
        lines.append("y33_g = 1e-6")
    elif case == "twice":
        lines.append("xtal_c0 = 1e-12")
    elif case == "bad_gm":
        args = ["+gm=large"]
    elif case == "bad_ppm":
        args = ["+xtal_ppm=ten"]
    if case != "missing_file":
        path.write_text("\n".join(lines) + "\n")
    cmd = ["vvp", "-n", icarus["codes"], *args]
    if case != "no_plusarg":
        cmd.append(f"+params={path}")
    r = subprocess.run(cmd, capture_output=True, text=True)
    assert r.returncode != 0
    assert "MODEL code" not in r.stdout
    assert "sawxo_xo:" in r.stdout + r.stderr


def test_whole_file_runs(icarus):
    out = model_codes(icarus, TT_PARAMS)
    # the tt file's model: code 0 well above, code 255 well below nominal
    assert xm.ppm(out[0][0]) > 40 and xm.ppm(out[255][0]) < -20
    # more load, lower frequency
    f = [out[c][0] for c in range(256)]
    assert all(a > b for a, b in zip(f, f[1:]))


# --------------------------------------------- clock and envelope

def run_tb(icarus, params, *args):
    r = run_vvp(icarus["run"], params, *args)
    assert r.returncode == 0, r.stdout + r.stderr
    rows, edges = [], None
    for ln in r.stdout.splitlines():
        t = ln.split()
        if t and t[0] == "RUN":
            rows.append(tuple(float(t[i]) for i in (2, 4, 6, 8)))
        elif t and t[0] == "EDGES":
            edges = (int(t[2]), float(t[4]), float(t[6]))
    assert rows and edges
    return rows, edges


def test_clock_edges_have_no_drift(icarus):
    # 40,000 cycles at the critical Gm: the last rising edge lies within
    # 2 fs of (n - 1/2)/f, one half period after start
    rows, (n, t1, t2) = run_tb(icarus, TT_PARAMS, "+gm=crit", "+code=37", "+t_stop=1.2207")
    f = rows[-1][2]
    assert rows[-1][2] == rows[-1][3]
    assert abs(t1 - 0.5 / f) < 2e-15
    assert abs(t2 - (n - 0.5) / f) < 2e-15
    assert n == int(1.2207 * f + 0.5)


def test_envelope_settles_at_the_critical_gm(icarus):
    rows, (n, t1, t2) = run_tb(icarus, TT_PARAMS, "+gm=env", "+code=128",
                               "+t_stop=2.0", "+t_print=0.05")
    prm = {}
    for ln in _tt_lines():
        if ln and not ln.startswith("#"):
            k, v = ln.split("=")
            prm[k.strip()] = float(v)
    a_set = prm["amp_settled_v"]
    ss = model_codes(icarus, TT_PARAMS)
    t, amp, f, fc = (np.array(c) for c in zip(*rows))
    # early: small amplitude, the small-signal frequency
    assert amp[0] < 0.01 * a_set
    assert ppm_diff(f[0], ss[128][0]) < 0.05
    # grows monotonically and settles at A_set, at the critical frequency
    assert np.all(np.diff(amp) >= -1e-12)
    assert amp[-1] == pytest.approx(a_set, rel=0.01)
    assert ppm_diff(f[-1], fc[-1]) < 0.05
    assert ppm_diff(fc[-1], ss[128][1]) < 1e-3
    # the start-up time follows the envelope's rate: from 20 uV the
    # amplitude grows at (Rneg - Rm)/(2 Lm) while s stays near 1
    rate = (ss[128][3] - RM) / (2 * LM)
    k = np.nonzero(amp > 1e-3)[0][0]
    t_expect = math.log(1e-3 / 20e-6) / rate
    assert t[k] - 0.05 < t_expect * 1.05 and t[k] > t_expect * 0.95


# ------------------------------------------------------------- Verilator

def test_verilator_runs_the_model(icarus, tmp_path):
    assert shutil.which("verilator"), "Verilator is needed"
    obj = tmp_path / "obj"
    r = subprocess.run(["verilator", "--binary", "--timing", "--build-jobs", "1", "-Wall",
                        "--top-module", "model_codes", "-Mdir", str(obj), "-o", "codes",
                        MODEL, CODES_TB], capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    exe = str(obj / "codes")
    r = subprocess.run([exe, f"+params={TT_PARAMS}", "+gm=ss"], capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    vl = mb.read_model_codes_from_text(r.stdout)
    p = tmp_path / "ideal.params"
    mb.write_params(str(p), ideal())
    r = subprocess.run([exe, f"+params={p}", "+gm=ss"], capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    expect = closed_form_f(11.6e-12, 11.6e-12, 1.2e-12, 6.4e-6, 0.03e-6)
    assert ppm_diff(mb.read_model_codes_from_text(r.stdout)[0][0], expect) < 0.01
    iv = model_codes(icarus, TT_PARAMS)
    for c in range(256):
        assert ppm_diff(vl[c][0], iv[c][0]) < 1e-6
        assert ppm_diff(vl[c][1], iv[c][1]) < 1e-6
    bad = tmp_path / "bad.params"
    bad.write_text(open(TT_PARAMS).read().replace("xtal_rm = ", "xtal_rm = x"))
    r = subprocess.run([exe, f"+params={bad}", "+gm=ss"], capture_output=True, text=True)
    assert r.returncode != 0
    assert "MODEL code" not in r.stdout


# ------------------------------------------- the bench's measurements

def test_freq_err_known_answer_both_orders():
    a = {0: 32770.0, 1: 32769.0, 255: 32766.0}
    b = {0: 32770.0 + 32768e-6 * 0.3, 1: 32769.0 - 32768e-6 * 0.8, 255: 32766.0}
    err, code = mb.freq_err(a, b, [0, 1, 255])
    assert err == pytest.approx(0.8, abs=1e-6) and code == 1
    err, code = mb.freq_err(b, a, [255, 1, 0])
    assert err == pytest.approx(0.8, abs=1e-6) and code == 1
    b[1] = 32769.0
    err, code = mb.freq_err(a, b, [0, 1, 255])
    assert err == pytest.approx(0.3, abs=1e-6) and code == 0


def test_freq_err_missing_code_fails():
    with pytest.raises(xm.MeasError):
        mb.freq_err({0: 1.0}, {0: 1.0, 1: 1.0}, [0, 1])
    with pytest.raises(xm.MeasError):
        mb.freq_err({}, {}, [])


def write_zmatrix(folder, y, f):
    """The two files of a Z-matrix sweep for a Y matrix (functions of f)."""
    rows1, rows2 = [], []
    for fi in f:
        z11, z12, z21, z22 = xm.z_from_y(*(g(fi) for g in y))
        rows1.append(f"{fi!r} {z11.real!r} {z11.imag!r} {z21.real!r} {z21.imag!r}")
        rows2.append(f"{fi!r} {z12.real!r} {z12.imag!r} {z22.real!r} {z22.imag!r}")
    p1, p2 = os.path.join(folder, "z1.txt"), os.path.join(folder, "z2.txt")
    with open(p1, "w") as fh:
        fh.write("frequency z11re z11im z21re z21im\n" + "\n".join(rows1) + "\n")
    with open(p2, "w") as fh:
        fh.write("frequency z12re z12im z22re z22im\n" + "\n".join(rows2) + "\n")
    return p1, p2


def test_two_port_known_answer(tmp_path):
    w = lambda f: 2 * math.pi * f  # noqa: E731
    y = (lambda f: 8e-9 + 1j * w(f) * 0.77e-12,
         lambda f: -0.9e-9 - 1j * w(f) * 0.024e-12,
         lambda f: 7.4e-6 - 1j * w(f) * 0.41e-12,
         lambda f: 0.03e-6 + 1j * w(f) * 0.135e-12)
    p1, p2 = write_zmatrix(str(tmp_path), y, [32767.0, 32768.0, 32769.0])
    gc = mb.two_port_gc(p1, p2, 32768.0)
    assert gc["y21_g"] == pytest.approx(7.4e-6, rel=1e-9)
    assert gc["y21_c"] == pytest.approx(-0.41e-12, rel=1e-6)
    assert gc["y11_c"] == pytest.approx(0.77e-12, rel=1e-9)
    assert gc["y12_g"] == pytest.approx(-0.9e-9, rel=1e-6)
    assert gc["y22_g"] == pytest.approx(0.03e-6, rel=1e-6)
    assert gc["y22_c"] == pytest.approx(0.135e-12, rel=1e-6)


def test_two_port_missing_or_off_frequency_fails(tmp_path):
    with pytest.raises(xm.MeasError):
        mb.two_port_gc(str(tmp_path / "no1.txt"), str(tmp_path / "no2.txt"), 32768.0)
    y = tuple((lambda f, v=v: v + 1j * f * 1e-17) for v in (1e-8, -1e-9, 7e-6, 3e-8))
    p1, p2 = write_zmatrix(str(tmp_path), y, [32700.0, 32710.0, 32720.0])
    with pytest.raises(xm.MeasError):
        mb.two_port_gc(p1, p2, 32768.0)


def write_bank(folder, ybank, anode):
    """bank_cCODE.txt for codes 0 and each bit: ybank(pin, code) the pin's
    admittance, anode(pin, code, bit) the share a of a bit's capacitor."""
    f = [32767.0, 32768.0, 32769.0]
    names = ["frequency", "y1re", "y1im", "y2re", "y2im"]
    names += [f"a{p}{k}{part}" for p in (1, 2) for k in range(8) for part in ("re", "im")]
    for c in [0] + mb.BIT_CODES:
        rows = []
        for fi in f:
            vals = [fi]
            for p in (1, 2):
                y = ybank(p, c)
                vals += [y.real, y.imag]
            for p in (1, 2):
                for k in range(8):
                    a = anode(p, c, k)
                    vals += [a.real, a.imag]
            rows.append(" ".join(repr(float(v)) for v in vals))
        with open(os.path.join(folder, f"bank_c{c}.txt"), "w") as fh:
            fh.write(" ".join(names) + "\n" + "\n".join(rows) + "\n")


def test_bank_on_off_known_answer(tmp_path):
    # bit k: capacitor C_k = 49 fF 2^k; the share a of the pin voltage across
    # it is 0.98 (on) and 0.04 (off); the rest of the bank is 10 pF + 15 nS
    w = 2 * math.pi * 32768.0
    ck = [49e-15 * 2 ** k for k in range(8)]
    aon, aoff = 0.98 - 0.002j, 0.04 + 0.01j

    def a(p, c, k):
        return aon if c >> k & 1 else aoff

    def y(p, c):
        rest = 15e-9 + 1j * w * (10e-12 + 0.1e-12 * p)
        return rest + sum(1j * w * ck[k] * a(p, c, k) for k in range(8))
    write_bank(str(tmp_path), y, a)
    gc = mb.bank_gc(str(tmp_path), 32768.0)
    for pin, p in (("xin", 1), ("xout", 2)):
        assert gc[f"bank_{pin}_c0"] == pytest.approx(y(p, 0).imag / w, rel=1e-9)
        assert gc[f"bank_{pin}_g0"] == pytest.approx(y(p, 0).real, rel=1e-9)
        for k in range(8):
            assert gc[f"bank_{pin}_bit{k}_on_c"] == pytest.approx(ck[k] * 0.98, rel=1e-9)
            assert gc[f"bank_{pin}_bit{k}_off_c"] == pytest.approx(ck[k] * 0.04, rel=1e-9)
            assert gc[f"bank_{pin}_bit{k}_on_g"] == pytest.approx(w * ck[k] * 0.002, rel=1e-6)
            assert gc[f"bank_{pin}_bit{k}_off_g"] == pytest.approx(-w * ck[k] * 0.01, rel=1e-6)


def test_bank_missing_file_or_still_node_fails(tmp_path):
    with pytest.raises(xm.MeasError):
        mb.bank_gc(str(tmp_path), 32768.0)
    write_bank(str(tmp_path), lambda p, c: 1e-8 + 1e-6j, lambda p, c, k: 0.5 + 0j)
    with pytest.raises(xm.MeasError):
        mb.bank_gc(str(tmp_path), 32768.0)
    os.remove(tmp_path / "bank_c64.txt")
    with pytest.raises(xm.MeasError):
        mb.bank_gc(str(tmp_path), 32768.0)


def test_crystal_and_board_from_the_bench_model():
    xt = mb.crystal_from_inc(open(os.path.join(ROOT, "benches", "xtal.inc")).read())
    assert xt["xtal_lm"] == pytest.approx(9438.89)
    assert xt["xtal_cm"] == pytest.approx(2.5e-15)
    assert xt["xtal_rm"] == pytest.approx(40e3)
    assert xt["xtal_c0"] == pytest.approx(1.0e-12)
    assert xt["c_pp"] == pytest.approx(0.2e-12)
    assert xt["c_pin_xin"] == pytest.approx(1.5e-12)
    assert xt["c_pin_xout"] == pytest.approx(1.5e-12)


def test_crystal_missing_parts_fail():
    text = open(os.path.join(ROOT, "benches", "xtal.inc")).read()
    with pytest.raises(xm.MeasError):
        mb.crystal_from_inc(text.replace(".param xtal_rm", "* .param xtal_rm"))
    with pytest.raises(xm.MeasError):
        mb.crystal_from_inc(text.replace("{xtal_c0}", "1p"))
    with pytest.raises(xm.MeasError):
        mb.crystal_from_inc(text.replace("CPIN2 XOUT 0 1.5p", "RPIN2 XOUT 0 1G"))


def test_sustain_top_drops_banks_and_wires():
    text = open(os.path.join(ROOT, "circuits", "sawxo_top.sp")).read()
    net, wires = mb.sustain_top(text)
    assert wires == {"c_wire_xin": pytest.approx(0.1e-12), "c_wire_xout": pytest.approx(0.1e-12)}
    assert "sawxo_load_bank" not in net and "CWXIN" not in net and "CWXOUT" not in net
    for inst in ("XDAC", "XOTA", "XRFB", "XALIM", "XSQ", "XLS", "CWSQ"):
        assert any(ln.startswith(inst + " ") for ln in net.splitlines()), inst
    # the continued port list is joined and kept
    assert "LOAD7 VDD VDDH VSS" in net.splitlines()[0]


def test_sustain_top_without_its_parts_fails():
    text = open(os.path.join(ROOT, "circuits", "sawxo_top.sp")).read()
    with pytest.raises(xm.MeasError):
        mb.sustain_top(text.replace("XBANK2", "* XBANK2"))
    with pytest.raises(xm.MeasError):
        mb.sustain_top(text.replace("CWXOUT XOUT VSS 0.1p", ""))
    with pytest.raises(xm.MeasError):
        mb.sustain_top(text.replace("CWXIN XIN VSS", "CWXIN XOUT VSS"))


def test_env_without_shunt():
    text = open(os.path.join(ROOT, "benches", "top_env.inc")).read()
    out = mb.env_without_shunt(text)
    assert "xtal_shunt" not in out and "XDUT" in out
    with pytest.raises(xm.MeasError):
        mb.env_without_shunt(out)


def test_spice_numbers():
    assert mb.spice_number("2.5f") == pytest.approx(2.5e-15)
    assert mb.spice_number("40k") == pytest.approx(4e4)
    assert mb.spice_number("1Meg") == pytest.approx(1e6)
    assert mb.spice_number("1m") == pytest.approx(1e-3)
    assert mb.spice_number("0.1pF") == pytest.approx(1e-13)
    for bad in ("", "p1", "{x}", "1..2"):
        with pytest.raises(xm.MeasError):
            mb.spice_number(bad)


def test_read_op_known_and_garbled(tmp_path):
    p = tmp_path / "op.txt"
    p.write_text("sustain_op 3.5e-01 3.49e-01 4.1e-01\n")
    assert mb.read_op(str(p)) == {"v_xin": 0.35, "v_xout": 0.349, "v_ibias": 0.41}
    for bad in ("sustain_op 0.35 0.35\n", "sustain_op 0.35 x 0.4\n", "op 1 2 3\n"):
        p.write_text(bad)
        with pytest.raises(xm.MeasError):
            mb.read_op(str(p))
    with pytest.raises(xm.MeasError):
        mb.read_op(str(tmp_path / "none.txt"))


def test_read_model_codes_needs_every_code(tmp_path):
    lines = [f"MODEL code {c} f_hz {32768 + c * 1e-3:.9f} f_crit_hz 32768.0 "
             f"gm_crit_ratio 0.1 rneg_ohm 3e5" for c in range(256)]
    p = tmp_path / "m.log"
    p.write_text("\n".join(lines) + "\n")
    out = mb.read_model_codes(str(p))
    assert out[255][0] == pytest.approx(32768.255)
    p.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(xm.MeasError):
        mb.read_model_codes(str(p))
    p.write_text("\n".join(lines[:-1] + [lines[-1].replace("rneg_ohm 3e5", "rneg_ohm nan")]) + "\n")
    with pytest.raises(xm.MeasError):
        mb.read_model_codes(str(p))
    with pytest.raises(xm.MeasError):
        mb.read_model_codes(str(tmp_path / "none.log"))


def test_write_params_missing_or_not_finite(tmp_path):
    prm = ideal()
    del prm["y21_c"]
    with pytest.raises(xm.MeasError):
        mb.write_params(str(tmp_path / "a"), prm)
    prm = ideal()
    prm["y21_c"] = float("nan")
    with pytest.raises(xm.MeasError):
        mb.write_params(str(tmp_path / "b"), prm)


def test_describing_conductance_known_answers():
    v = np.linspace(-0.6, 0.6, 1201)
    # a resistor: its conductance at any amplitude
    assert mb.describing_g(v, 2e-6 * v, 0.3) == pytest.approx(2e-6, rel=1e-6)
    # a cubic i = k v^3: G1 = 3/4 k A^2
    k = 1e-4
    assert mb.describing_g(v, k * v ** 3, 0.4) == pytest.approx(0.75 * k * 0.16, rel=1e-3)
    with pytest.raises(xm.MeasError):
        mb.describing_g(v, k * v ** 3, 0.7)


def test_settled_amplitude_known_answer():
    # ideal Pierce circuit and a cubic limiter i = k v^3 across the pins:
    # the conductance G* that brings Rneg to Rm (independent route: xomeas
    # on a swept Z with a conductance across) fixes the differential
    # amplitude, 3/4 k Vd^2 = G*, and the XIN amplitude is Vd/|1 - Vout/Vin|
    prm = ideal()
    f = np.linspace(32760, 32790, 13)
    w = 2 * np.pi * f

    def rneg(g):
        yx = g + 1j * w * 1.2e-12
        y = (1j * w * 11.6e-12 + yx, -yx, 6.4e-6 - yx, 1j * w * 11.6e-12 + 0.03e-6 + yx)
        return xm.zero_reactance(f, xm.pin_z_from_y(*y), LM, CM, RM)[1]
    lo, hi = 0.0, 5e-6
    for _ in range(60):
        mid = 0.5 * (lo + hi)
        if rneg(mid) > RM:
            lo = mid
        else:
            hi = mid
    g_star = 0.5 * (lo + hi)
    k = 2e-4
    vd = math.sqrt(g_star / (0.75 * k))
    _, _, ratio = mb.zero_of_reactance(prm, 0, 1.0, g_star)
    v = np.linspace(-0.6, 0.6, 2401)
    a = mb.settled_amplitude(prm, v, k * v ** 3, code=0)
    assert a == pytest.approx(vd / abs(1 - ratio), rel=2e-3)
    # with a limiter that never conducts enough, no amplitude
    with pytest.raises(xm.MeasError):
        mb.settled_amplitude(prm, v, 1e-9 * v ** 3, code=0)
    with pytest.raises(xm.MeasError):
        mb.settled_amplitude(prm, v[::-1], k * v[::-1] ** 3, code=0)


def test_bench_without_its_run_folder_fails(monkeypatch, capsys):
    for k in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(k, raising=False)
    assert mb.main() == 1
    out = capsys.readouterr()
    assert "freq_err_max_ppm" not in out.out and "SIGNOFF_DIR" in out.err


def test_failed_simulation_fails(tmp_path):
    # a deck whose include is missing: ngspice reports an error, the bench
    # must not go on
    deck = tmp_path / "bad.sp"
    deck.write_text("bad deck\n.include no_such_file.inc\nR1 a 0 1k\nV1 a 0 1\n"
                    ".control\nop\n.endc\n.end\n")
    with pytest.raises(xm.MeasError):
        mb.run_ngspice(str(deck), str(tmp_path))
    good = tmp_path / "good.sp"
    good.write_text("good deck\nR1 a 0 1k\nV1 a 0 1\n.control\nop\nprint v(a)\n.endc\n.end\n")
    mb.run_ngspice(str(good), str(tmp_path))

"""Tests of scripts/loop_post.py: known answers tight enough to catch a
factor of 2 or a swapped sign, the double injection's independence of the
loading at the injection point, and inputs that must fail."""
import math
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "scripts"))
sys.path.insert(0, HERE)
import posthelp as ph  # noqa: E402
from posthelp import figures  # noqa: E402
import loop_post as lp  # noqa: E402
import xomeas as xm  # noqa: E402

# the bench's sweep: 40 points a decade, 1 mHz to 1 MHz
F = np.logspace(-3, 6, 361)


def run_script(folder):
    return ph.run_post("loop_post.py", folder)


def two_pole(f, a0, f1, f2):
    return a0 / ((1 + 1j * f / f1) * (1 + 1j * f / f2))


def two_pole_answer(a0, f1, f2):
    """Exact unity-gain frequency and phase margin of two_pole."""
    # |T|^2 = 1: u^2/(f1 f2)^2 + u (1/f1^2 + 1/f2^2) + 1 - a0^2 = 0, u = f^2
    a = 1 / (f1 * f2) ** 2
    b = 1 / f1 ** 2 + 1 / f2 ** 2
    c = 1 - a0 ** 2
    u = (-b + math.sqrt(b * b - 4 * a * c)) / (2 * a)
    fu = math.sqrt(u)
    return fu, 180 - math.degrees(math.atan(fu / f1) + math.atan(fu / f2))


def injections(t, r):
    """Tv and Ti of a loop with gain t whose driver-side impedance over the
    load-side impedance at the injection point is r."""
    return t * (1 + r) + r, t * (1 + 1 / r) + 1 / r


def write(folder, f, tv, ti):
    path = os.path.join(folder, "biasloop_t.txt")
    with open(path, "w") as fh:
        fh.write(" frequency tvre tvim tire tiim\n")
        for row in zip(f, tv.real, tv.imag, ti.real, ti.imag):
            fh.write(" ".join(f"{x:.9e}" for x in row) + "\n")
    return path


def test_single_pole_known_answer():
    # A0 = 70, pole 0.57 Hz: unity gain at 0.57 sqrt(70^2 - 1) = 39.89 Hz,
    # PM = 180 - atan(70^2 - 1)^0.5 = 90.82 deg (the bench's loop at tt)
    a0, fp = 70.0, 0.57
    out = lp.phase_margin(F, a0 / (1 + 1j * F / fp))
    assert out["ugf_hz"] == pytest.approx(fp * math.sqrt(a0 ** 2 - 1), rel=2e-3)
    assert out["pm_deg"] == pytest.approx(180 - math.degrees(math.atan(math.sqrt(a0 ** 2 - 1))), abs=0.05)
    assert out["dc_loop_gain_db"] == pytest.approx(20 * math.log10(a0), abs=0.01)
    assert out["unity_crossings"] == 1


def test_two_pole_known_answer_script(tmp_path):
    # A0 = 1000, poles at 1 Hz and 1 kHz: unity gain 786 Hz, PM 51.8 deg; a
    # factor of 2 in frequency would move the PM by about 10 deg
    a0, f1, f2 = 1000.0, 1.0, 1000.0
    fu, pm = two_pole_answer(a0, f1, f2)
    t = two_pole(F, a0, f1, f2)
    write(tmp_path, F, *injections(t, 0.01 / (1 + 1j * F / 5.0)))
    r = run_script(tmp_path)
    assert r.returncode == 0, r.stderr
    got = figures(r.stdout)
    assert got["ugf_hz"] == pytest.approx(fu, rel=2e-3)
    assert got["pm_deg"] == pytest.approx(pm, abs=0.2)
    assert 45 < got["pm_deg"] < 60


def test_phase_beyond_180_is_followed():
    # three poles: the phase at unity gain lies beyond -180 deg, so the
    # margin is negative (an unstable loop), not 360 deg more
    a0 = 1000.0
    t = a0 / (1 + 1j * F / 1.0) / (1 + 1j * F / 10.0) / (1 + 1j * F / 20.0)
    out = lp.phase_margin(F, t)
    fu = out["ugf_hz"]
    assert abs(t[np.argmin(abs(F - fu))]) == pytest.approx(1, rel=0.1)
    expect = 180 - math.degrees(math.atan(fu) + math.atan(fu / 10) + math.atan(fu / 20))
    assert expect < 0
    assert out["pm_deg"] == pytest.approx(expect, abs=0.3)


def test_double_injection_removes_loading():
    # driver-side over load-side impedance r: 0.01 at DC with a capacitive
    # roll-off, as XOUT's ~10 MOhm against the RFB's GOhm; and a heavy 0.5
    a0, f1, f2 = 1000.0, 1.0, 1000.0
    t = two_pole(F, a0, f1, f2)
    fu, pm = two_pole_answer(a0, f1, f2)
    for r in (0.01 / (1 + 1j * F / 5.0), 0.5 + 0 * F):
        tv, ti = injections(t, r)
        assert np.allclose(lp.loop_gain(tv, ti), t, rtol=1e-9)
        out = lp.phase_margin(F, lp.loop_gain(tv, ti))
        assert out["pm_deg"] == pytest.approx(pm, abs=0.2)
    # voltage injection alone is off by the loading
    tv, _ = injections(t, 0.5 + 0 * F)
    assert lp.phase_margin(F, tv)["ugf_hz"] > 1.1 * fu


def test_swapped_sign_fails(tmp_path):
    t = -two_pole(F, 1000.0, 1.0, 1000.0)
    with pytest.raises(xm.MeasError, match="negative-feedback"):
        lp.phase_margin(F, t)
    write(tmp_path, F, *injections(t, 0.01 + 0 * F))
    r = run_script(tmp_path)
    assert r.returncode != 0
    assert "pm_deg" not in r.stdout


def test_no_crossing_fails():
    with pytest.raises(xm.MeasError, match="stays above 1"):
        lp.phase_margin(F, 1e9 / (1 + 1j * F / 1e3))
    with pytest.raises(xm.MeasError, match="no gain"):
        lp.phase_margin(F, 0.5 / (1 + 1j * F))


def test_noisy_phase_fails():
    # the failure the bench had at tt: below a few Hz the solution turns to
    # noise, its phase jumping between sweep points
    rng = np.random.default_rng(1)
    t = 70 / (1 + 1j * F / 0.57)
    noisy = F > 0.2
    t[noisy] *= np.exp(1j * rng.uniform(-np.pi, np.pi, noisy.sum())) * 10 ** rng.uniform(-1, 1, noisy.sum())
    with pytest.raises(xm.MeasError, match="noise"):
        lp.phase_margin(F, t)


def test_coarse_sweep_fails():
    # a sweep with one point a decade can't follow a sharp pole pair
    f = np.logspace(-3, 6, 28)
    t = 1e4 / (1 + 1j * f / 1e-2) / (1 - (f / 1e2) ** 2 + 1j * f / 1e2 / 20)
    with pytest.raises(xm.MeasError):
        lp.phase_margin(f, t)


def test_missing_file_fails(tmp_path):
    r = run_script(tmp_path)
    assert r.returncode != 0
    assert "pm_deg" not in r.stdout


def test_garbled_file_fails(tmp_path):
    with open(os.path.join(tmp_path, "biasloop_t.txt"), "w") as fh:
        fh.write(" frequency tvre tvim tire tiim\n")
        fh.write("1e-3 70 -0.1 nan 0\n" * 50)
    assert run_script(tmp_path).returncode != 0
    with open(os.path.join(tmp_path, "biasloop_t.txt"), "w") as fh:
        fh.write(" frequency tvre tvim\n" + "1e-3 70 -0.1\n" * 50)
    r = run_script(tmp_path)
    assert r.returncode != 0
    assert "no column tire" in r.stderr


def test_frequencies_not_increasing_fail():
    t = two_pole(F, 1000.0, 1.0, 1000.0)
    with pytest.raises(xm.MeasError, match="increasing"):
        lp.phase_margin(F[::-1], t)

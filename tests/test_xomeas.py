"""Tests of the project's own measurements (scripts/xomeas.py and the post
scripts): known answers tight enough to catch a factor of 2 or a swapped
sign, worst-picks in both orders, and inputs that must fail."""
import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import xomeas as xm  # noqa: E402
import osc_post  # noqa: E402
import zx_post  # noqa: E402


def pierce_z(f, c1, c2, c0, gm, go):
    """The two-port of the architecture's 'Frequency and negative resistance'."""
    w = 2 * np.pi * np.asarray(f)
    y1 = 1j * w * c1
    y2 = 1j * w * c2 + go
    return (y1 + y2 + gm) / ((y1 + 1j * w * c0) * (y2 + 1j * w * c0) - 1j * w * c0 * (1j * w * c0 - gm))


SWEEP = np.linspace(32760.0, 32776.0, 9)


def test_zero_reactance_load_capacitance_known_answer():
    # No gm: Z = 1/(jw(CL + C0)); 8 pF of load (16 pF per node) and C0 = 1 pF
    # give the datasheet's 32768 Hz from fs = 32763.450 Hz.
    f0, rneg = xm.zero_reactance(SWEEP, pierce_z(SWEEP, 16e-12, 16e-12, 1e-12, 0.0, 0.0))
    fs = 1 / (2 * math.pi * math.sqrt(xm.XTAL_LM * xm.XTAL_CM))
    assert f0 == pytest.approx(fs * math.sqrt(1 + xm.XTAL_CM / 9e-12), rel=1e-9)
    assert abs(xm.ppm(f0)) < 0.2
    assert abs(rneg) < 1.0


def test_zero_reactance_half_the_load_moves_the_frequency():
    # A factor of 2 in the load capacitance moves f by about +140 ppm.
    f0, _ = xm.zero_reactance(np.linspace(32760, 32790, 9),
                              pierce_z(np.linspace(32760, 32790, 9), 8e-12, 8e-12, 1e-12, 0, 0))
    expect = 1 / (2 * math.pi * math.sqrt(xm.XTAL_LM * xm.XTAL_CM)) * math.sqrt(1 + 2.5e-15 / 5e-12)
    assert abs(f0 - expect) / expect < 1e-8


def test_rneg_known_answer_and_sign():
    # C0 = 0, go = 0: Rneg = gm / (w^2 C1 C2).
    gm, c = 6.4e-6, 20e-12
    f0, rneg = xm.zero_reactance(SWEEP, pierce_z(SWEEP, c, c, 0.0, gm, 0.0))
    w = 2 * math.pi * f0
    assert rneg == pytest.approx(gm / (w * w * c * c), rel=1e-4)
    assert rneg > 200e3
    # A passive circuit (no gm, a loss at XOUT) has a positive real part.
    _, rpas = xm.zero_reactance(SWEEP, pierce_z(SWEEP, c, c, 1e-12, 0.0, 1e-6))
    assert rpas < 0


def _critical_by_brute_force(c1, c2, c0, go):
    """Reference: bisect gm itself in the full two-port until Rneg = Rm."""
    lo, hi = 0.0, 7e-6
    for _ in range(60):
        gm = 0.5 * (lo + hi)
        if xm.zero_reactance(SWEEP, pierce_z(SWEEP, c1, c2, c0, gm, go))[1] < xm.XTAL_RM:
            lo = gm
        else:
            hi = gm
    return xm.zero_reactance(SWEEP, pierce_z(SWEEP, c1, c2, c0, gm, go))[0], gm


def pierce_zmatrix(f, c1, c2, c0, gm, go):
    """The same circuit as pierce_z as a two-port to ground: Z = inv(Y)."""
    w = 2 * np.pi * np.asarray(f)
    y11 = 1j * w * (c1 + c0)
    y12 = -1j * w * c0
    y21 = gm - 1j * w * c0
    y22 = go + 1j * w * (c2 + c0)
    det = y11 * y22 - y12 * y21
    return y22 / det, -y12 / det, -y21 / det, y11 / det


def test_pin_z_from_matrix_matches_the_floating_two_port():
    zm = pierce_zmatrix(SWEEP, 12e-12, 14e-12, 1.2e-12, 7e-6, 0.3e-6)
    assert np.allclose(xm.pin_z_from_matrix(*zm), pierce_z(SWEEP, 12e-12, 14e-12, 1.2e-12, 7e-6, 0.3e-6),
                       rtol=1e-9, atol=0)
    assert np.allclose(xm.pin_z_from_matrix(*zm, s=0.5),
                       pierce_z(SWEEP, 12e-12, 14e-12, 1.2e-12, 3.5e-6, 0.3e-6), rtol=1e-9, atol=0)


def test_zero_reactance_critical_known_answer():
    # At 12 pF a node, 7 uS pulls the frequency several ppm above its
    # critical-gm value.
    zm = pierce_zmatrix(SWEEP, 12e-12, 12e-12, 1.2e-12, 7e-6, 0.0)
    f_ref, gm_ref = _critical_by_brute_force(12e-12, 12e-12, 1.2e-12, 0.0)
    f_c, s = xm.zero_reactance_critical(SWEEP, *zm)
    assert xm.ppm(f_c) == pytest.approx(xm.ppm(f_ref), abs=0.01)
    assert s == pytest.approx(gm_ref / 7e-6, rel=1e-3)
    # the critical gm lowers the frequency: the sign of the pull
    f_ss = xm.zero_reactance(SWEEP, pierce_z(SWEEP, 12e-12, 12e-12, 1.2e-12, 7e-6, 0.0))[0]
    assert xm.ppm(f_ss) - xm.ppm(f_c) > 2.0


def test_zero_reactance_critical_with_output_conductance():
    zm = pierce_zmatrix(SWEEP, 12e-12, 14e-12, 1.2e-12, 7e-6, 0.3e-6)
    f_ref, gm_ref = _critical_by_brute_force(12e-12, 14e-12, 1.2e-12, 0.3e-6)
    f_c, s = xm.zero_reactance_critical(SWEEP, *zm)
    assert xm.ppm(f_c) == pytest.approx(xm.ppm(f_ref), abs=0.01)
    assert s == pytest.approx(gm_ref / 7e-6, rel=1e-3)


def test_zero_reactance_critical_no_oscillation_fails():
    zm = pierce_zmatrix(SWEEP, 12e-12, 12e-12, 1.2e-12, 0.2e-6, 0.0)
    with pytest.raises(xm.MeasError):
        xm.zero_reactance_critical(SWEEP, *zm)
    # gm of the wrong sign (a non-inverting amplifier) is a loss
    with pytest.raises(xm.MeasError):
        xm.zero_reactance_critical(SWEEP, *pierce_zmatrix(SWEEP, 12e-12, 12e-12, 1.2e-12, -7e-6, 0.0))
    with pytest.raises(xm.MeasError):
        xm.zero_reactance_critical(SWEEP[:2], *(z[:2] for z in zm))


def test_zero_reactance_outside_sweep_fails():
    f = np.linspace(32800.0, 32810.0, 5)
    with pytest.raises(xm.MeasError):
        xm.zero_reactance(f, pierce_z(f, 16e-12, 16e-12, 1e-12, 0, 0))


def test_zero_reactance_bad_sweeps_fail():
    with pytest.raises(xm.MeasError):
        xm.zero_reactance(SWEEP[:2], pierce_z(SWEEP[:2], 16e-12, 16e-12, 1e-12, 0, 0))
    with pytest.raises(xm.MeasError):
        xm.zero_reactance(SWEEP[::-1], pierce_z(SWEEP[::-1], 16e-12, 16e-12, 1e-12, 0, 0))


def test_worst_trim_rneg_both_orders():
    ppm = [30.0, 15.0, 5.0, -10.0, -25.0]
    r_up = [100.0, 300.0, 250.0, 210.0, 150.0]
    assert xm.worst_trim_rneg(ppm, r_up) == (210.0, 3)
    r_down = [100.0, 205.0, 250.0, 310.0, 150.0]
    assert xm.worst_trim_rneg(ppm, r_down) == (205.0, 1)
    with pytest.raises(xm.MeasError):
        xm.worst_trim_rneg([40.0, 30.0], [1.0, 2.0])


def test_load_steps_sign_and_worst():
    smax, smin, rng = xm.load_steps([10.0, 9.0, 7.5, 7.0])
    assert (smax, smin, rng) == (1.5, 0.5, 3.0)
    smax, smin, rng = xm.load_steps([10.0, 10.5, 9.0])
    assert smin == -0.5 and smax == 1.5 and rng == 1.0


def test_read_table_failures(tmp_path):
    with pytest.raises(xm.MeasError):
        xm.read_table(str(tmp_path / "none.txt"))
    p = tmp_path / "g.txt"
    p.write_text(" frequency zre zim\n 1 2 3\n 2 x 4\n")
    with pytest.raises(xm.MeasError):
        xm.read_table(str(p))
    p.write_text(" frequency zre zim\n 1 2 3\n 2 3\n")
    with pytest.raises(xm.MeasError):
        xm.read_table(str(p))
    p.write_text(" frequency zre\n 1 2\n 2 3\n")
    with pytest.raises(xm.MeasError):
        xm.read_table(str(p), need=["frequency", "zim"])


def damped(t, f, tau, a0=1e-6):
    return a0 * np.exp(-t / tau) * np.sin(2 * np.pi * f * t)


def test_envelope_passive_crystal_known_answer():
    # A crystal with no gain decays with tau = 2 Lm / Rm = 0.472 s: over the
    # 180 cycles between the centres of the first and last 20 of 200 cycles
    # the envelope reads exp(-180 / (f tau)) = 0.9884.
    f = 32768.0
    t = np.arange(0, 200.5 / f, 1 / (f * 200))
    tau = 2 * xm.XTAL_LM / xm.XTAL_RM
    r = xm.envelope_ratio(t, damped(t, f, tau))
    assert r == pytest.approx(math.exp(-180 / (f * tau)), abs=3e-4)
    assert r < 1
    assert xm.envelope_ratio(t, damped(t, f, -tau)) > 1


def test_envelope_short_record_fails():
    f = 32768.0
    t = np.arange(0, 30 / f, 1 / (f * 100))
    with pytest.raises(xm.MeasError):
        xm.envelope_ratio(t, np.sin(2 * np.pi * f * t))


def test_clock_ratio_follow_skip_none():
    f = 32768.0
    t = np.arange(0, 130 / f, 1 / (f * 100))
    ix = np.sin(2 * np.pi * f * t)
    follow = 1.2 * (np.sin(2 * np.pi * f * t - 0.3) > 0)
    half = 1.2 * (np.sin(np.pi * f * t) > 0)
    assert xm.clock_ratio(t, ix, follow, 1.2)[0] == pytest.approx(1.0)
    assert xm.clock_ratio(t, ix, half, 1.2)[0] == pytest.approx(0.5, abs=0.011)
    assert xm.clock_ratio(t, ix, np.zeros_like(t), 1.2)[0] == 0.0


def test_duty_cycle_known_answer():
    f = 1e3
    t = np.linspace(0, 10e-3, 100001)
    v = 1.2 * ((t * f) % 1.0 < 0.3)
    assert xm.duty_cycle(t, v, 1.2, 0.0, 10e-3) == pytest.approx(30.0, abs=0.05)
    assert xm.duty_cycle(t, 1.2 - v, 1.2, 0.0, 10e-3) == pytest.approx(70.0, abs=0.05)


def test_window_mean_known_answer():
    t = np.linspace(0, 1e-3, 2001)
    y = 1e-6 + 0.5e-6 * np.sin(2 * np.pi * 10e3 * t)
    assert xm.window_mean(t, y, 0.0, 1e-3) == pytest.approx(1e-6, rel=1e-4)
    with pytest.raises(xm.MeasError):
        xm.window_mean(t, y, 0.0, 2e-3)


def write_z(folder, code, f, z, vdd=None):
    name = f"z_c{code}" + (f"_v{vdd}" if vdd is not None else "") + ".txt"
    with open(os.path.join(folder, name), "w") as fh:
        fh.write(" frequency zre zim\n")
        for ff, zz in zip(f, z):
            fh.write(f" {ff:.8e} {zz.real:.8e} {zz.imag:.8e}\n")


def write_zm(folder, code, f, zm):
    z11, z12, z21, z22 = zm
    for name, cols in (("zm1", (("z11", z11), ("z21", z21))), ("zm2", (("z12", z12), ("z22", z22)))):
        with open(os.path.join(folder, f"{name}_c{code}.txt"), "w") as fh:
            fh.write(" frequency " + " ".join(f"{n}re {n}im" for n, _ in cols) + "\n")
            for k, ff in enumerate(f):
                fh.write(f" {ff:.8e} " + " ".join(f"{z[k].real:.10e} {z[k].imag:.10e}" for _, z in cols) + "\n")


def run_post(script, folder, *args):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, os.path.join(ROOT, "scripts", script), *args],
                          env=env, capture_output=True, text=True)


def figures(out):
    return {k.strip(): float(v) for k, v in (ln.split("=") for ln in out.splitlines() if "=" in ln)}


def write_bank_case(folder, f, c_of_code, checks=tuple(zx_post.CHECK_CODES)):
    """The loadcode deck's files for a Pierce circuit whose node capacitance
    at each code is c_of_code(code) (F, both nodes); floating sweeps at the
    check codes (the carries' codes among them)."""
    for code in [0] + [1 << k for k in range(8)]:
        c = c_of_code(code)
        write_zm(folder, code, f, pierce_zmatrix(f, c, c, 1.2e-12, 6.4e-6, 0.3e-6))
        write_z(folder, code, f, pierce_z(f, c, c, 1.2e-12, 6.4e-6, 0.3e-6))
    for code in checks:
        c = c_of_code(code)
        write_z(folder, code, f, pierce_z(f, c, c, 1.2e-12, 6.4e-6, 0.3e-6))


def linear_bank_figures(folder):
    """zx_post loadcode on a linear bank (14 pF + 50 fF a code at each
    node): the sweep's frequencies and the figures it prints."""
    f = np.linspace(32755.0, 32785.0, 7)
    write_bank_case(str(folder), f, lambda code: 14e-12 + code * 50e-15)
    r = run_post("zx_post.py", folder, "loadcode")
    assert r.returncode == 0, r.stderr
    return f, figures(r.stdout)


def test_zx_post_loadcode_builds_the_codes(tmp_path):
    f, fig = linear_bank_figures(tmp_path)
    # the built codes agree with direct sweeps (a linear bank composes exactly)
    assert fig["compose_err_max_ppm"] < 0.01
    # known answer: code 255 from the closed form at 14 pF + 255 x 50 fF
    f255, _ = xm.zero_reactance(f, pierce_z(f, 26.75e-12, 26.75e-12, 1.2e-12, 6.4e-6, 0.3e-6))
    assert fig["f_code255_ppm"] == pytest.approx(xm.ppm(f255), abs=0.01)
    assert fig["step_min_ppm"] > 0 and fig["step_max_ppm"] < 2
    assert fig["range_ppm"] == pytest.approx(fig["f_code0_ppm"] - fig["f_code255_ppm"], abs=1e-2)
    # each bit's C: 50 fF x 2^k at each pin, G none
    assert fig["bit0_dc_xin_ff"] == pytest.approx(50.0, rel=1e-4)
    assert fig["bit7_dc_xout_ff"] == pytest.approx(6400.0, rel=1e-4)
    assert abs(fig["bit7_dg_xout_ns"]) < 1e-3
    # the critical-gm frequency lies below the small-signal one,
    # the more so at the smallest load
    assert fig["f_code0_crit_ppm"] < fig["f_code0_ppm"]
    assert fig["f_code255_crit_ppm"] < fig["f_code255_ppm"]
    assert (fig["f_code0_ppm"] - fig["f_code0_crit_ppm"]
            > fig["f_code255_ppm"] - fig["f_code255_crit_ppm"])
    f_ref, _ = _critical_by_brute_force(14e-12, 14e-12, 1.2e-12, 0.3e-6)
    assert fig["f_code0_crit_ppm"] == pytest.approx(xm.ppm(f_ref), abs=0.02)
    os.remove(tmp_path / "zm2_c16.txt")
    assert run_post("zx_post.py", tmp_path, "loadcode").returncode != 0


def test_zx_post_loadcode_carry_steps(tmp_path):
    # A linear bank: each carry's step is one 50 fF step of the closed form.
    f, fig = linear_bank_figures(tmp_path)

    def closed(code):
        c = 14e-12 + code * 50e-15
        return xm.ppm(xm.zero_reactance(f, pierce_z(f, c, c, 1.2e-12, 6.4e-6, 0.3e-6))[0])
    for hi in (32, 128, 192, 224):
        assert fig[f"carry_step_c{hi}_ppm"] == pytest.approx(closed(hi - 1) - closed(hi), abs=1e-3)
    assert 0.2 < fig["carry_step_c192_ppm"] < 2
    # the least is the last carry's (the largest load gives the smallest step)
    assert fig["carry_step_min_ppm"] == pytest.approx(fig["carry_step_c224_ppm"], abs=1e-4)
    assert fig["carry_step_min_ppm"] < fig["carry_step_c32_ppm"]


def test_zx_post_loadcode_carry_step_sign(tmp_path):
    # Code 192 swept whole with 75 fF less than its bits' sum (at both pins):
    # the carry 191 to 192 raises the frequency by half an LSB's step, a
    # negative step, and it is the least; the same deficit at 160 instead
    # moves the least there (the worst is picked in either order).
    f = np.linspace(32755.0, 32785.0, 7)

    def closed(c):
        return xm.ppm(xm.zero_reactance(f, pierce_z(f, c, c, 1.2e-12, 6.4e-6, 0.3e-6))[0])
    for low in (192, 160):
        folder = tmp_path / f"c{low}"
        folder.mkdir()
        write_bank_case(str(folder), f, lambda code: 14e-12 + code * 50e-15 - (75e-15 if code == low else 0))
        r = run_post("zx_post.py", folder, "loadcode")
        assert r.returncode == 0, r.stderr
        fig = figures(r.stdout)
        step = fig[f"carry_step_c{low}_ppm"]
        expect = closed(14e-12 + (low - 1) * 50e-15) - closed(14e-12 + low * 50e-15 - 75e-15)
        assert expect < -0.05
        assert step == pytest.approx(expect, abs=1e-3)
        assert fig["carry_step_min_ppm"] == pytest.approx(step, abs=1e-4)
    # a carry code without its floating sweep fails
    os.remove(tmp_path / "c192" / "z_c191.txt")
    r = run_post("zx_post.py", tmp_path / "c192", "loadcode")
    assert r.returncode != 0 and "191" in r.stderr


def test_zx_post_loadcode_compose_error_shows(tmp_path):
    # A check code that does not follow the bits (30 fF more than their sum
    # at code 85) must show as a compose error of a few tenths of a ppm.
    f = np.linspace(32755.0, 32785.0, 7)
    write_bank_case(str(tmp_path), f, lambda code: 14e-12 + code * 50e-15 + (30e-15 if code == 85 else 0))
    r = run_post("zx_post.py", tmp_path, "loadcode")
    assert r.returncode == 0, r.stderr
    err = figures(r.stdout)["compose_err_max_ppm"]
    assert 0.15 < err < 0.4
    os.remove(tmp_path / "z_c170.txt")
    assert run_post("zx_post.py", tmp_path, "loadcode").returncode != 0


def test_zx_post_rneg_from_a_search(tmp_path):
    # The rneg deck's sweeps: codes 0, 255 and a bisection for the last code
    # at or above -20 ppm. Node capacitance 14 pF + 50 fF a code.
    f = np.linspace(32755.0, 32785.0, 7)

    def sweep(code):
        c = 14e-12 + code * 50e-15
        write_z(str(tmp_path), code, f, pierce_z(f, c, c, 1.2e-12, 6.4e-6, 0.3e-6))
        f0, _ = xm.zero_reactance(f, pierce_z(f, c, c, 1.2e-12, 6.4e-6, 0.3e-6))
        return xm.ppm(f0)

    sweep(0)
    sweep(255)
    lo, hi = 0, 255
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if sweep(mid) >= -20:
            lo = mid
        else:
            hi = mid
    r = run_post("zx_post.py", tmp_path, "rneg")
    assert r.returncode == 0, r.stderr
    fig = figures(r.stdout)
    assert fig["rneg_code"] == lo
    # Rneg at the binding code from the closed form: the least over the search
    assert fig["rneg_kohm"] < fig["rneg_code0_kohm"]
    assert fig["rneg_kohm"] > fig["rneg_code255_kohm"] or lo == 255
    # without the code just past the boundary the search is unproven
    os.remove(tmp_path / f"z_c{lo + 1}.txt")
    assert run_post("zx_post.py", tmp_path, "rneg").returncode != 0
    sweep(lo + 1)
    os.remove(tmp_path / "z_c255.txt")
    assert run_post("zx_post.py", tmp_path, "rneg").returncode != 0


def test_zx_post_pushing(tmp_path):
    f = np.linspace(32755.0, 32800.0, 7)
    for code, c in ((0, 12e-12), (255, 25e-12)):
        for vdd, gm in ((550, 6.0e-6), (700, 6.6e-6)):
            write_z(str(tmp_path), code, f, pierce_z(f, c, c, 1.2e-12, gm, 0.3e-6), vdd)
    r = run_post("zx_post.py", tmp_path, "pushing")
    assert r.returncode == 0, r.stderr
    fig = figures(r.stdout)
    # More gm pulls the frequency up most where the node capacitance is small.
    assert fig["shift_code0_ppm"] > fig["shift_code255_ppm"] > 0
    assert fig["shift_ppm"] == fig["shift_code0_ppm"]
    os.remove(tmp_path / "z_c255_v700.txt")
    assert run_post("zx_post.py", tmp_path, "pushing").returncode != 0


def test_zx_post_garbled_and_empty(tmp_path):
    assert run_post("zx_post.py", tmp_path, "rneg").returncode != 0
    (tmp_path / "z_c0.txt").write_text("garbage\n1 2\n")
    assert run_post("zx_post.py", tmp_path, "loadcode").returncode != 0
    assert run_post("zx_post.py", tmp_path, "nonsense").returncode != 0


def osc_table(f=32768.0, cycles=200, tau=0.472, skip=False):
    t = np.arange(0, cycles / f, 1 / (f * 100))
    ix = damped(t, f, tau)
    if skip:
        clk = 1.2 * (np.sin(np.pi * f * t) > 0)
    else:
        clk = 1.2 * (np.sin(2 * np.pi * f * t - 0.5) > 0)
    xin = 0.35 + 0.2 * np.sin(2 * np.pi * f * t)
    xout = 0.35 - 0.2 * np.sin(2 * np.pi * f * t)
    return {"time": t, "ix": ix, "xin": xin, "xout": xout, "clk": clk,
            "vddh": np.full_like(t, 1.2), "ivdd": np.full_like(t, 0.9e-6),
            "ivddh": 0.05e-6 * (1 + np.sin(2 * np.pi * f * t))}


def test_osc_measure_known_answers():
    out = osc_post.measure(osc_table())
    assert out["envelope_ratio"] == pytest.approx(math.exp(-180 / (32768 * 0.472)), abs=3e-4)
    assert out["clk_ratio"] == pytest.approx(1.0)
    assert out["clk_duty_pct"] == pytest.approx(50.0, abs=1.0)
    assert out["idd_ua"] == pytest.approx(0.95, rel=2e-3)
    assert out["ain_mv"] == pytest.approx(200, rel=2e-3)
    assert abs(out["xout_dc_shift_mv"]) < 0.5
    assert abs(out["f_tran_ppm"]) < 1
    assert osc_post.measure(osc_table(skip=True))["clk_ratio"] == pytest.approx(0.5, abs=0.011)
    assert out["op_offset_mv"] == pytest.approx(0.0, abs=1e-9)


def test_osc_op_offset_both_signs():
    # XIN 60 mV below or above XOUT at t = 0 reads 60 mV either way
    for d in (-0.06, 0.06):
        tab = osc_table()
        tab["xin"] = tab["xin"] + d
        assert osc_post.measure(tab)["op_offset_mv"] == pytest.approx(60.0, rel=1e-6)


def test_osc_dc_balance_both_signs():
    # A 12 mV DC step of XIN over XOUT reads 12 mV either way; a swing
    # alone (antiphase, equal means) reads none
    assert osc_post.measure(osc_table())["dc_balance_mv"] == pytest.approx(0.0, abs=0.05)
    for d in (-0.012, 0.012):
        tab = osc_table()
        tab["xin"] = tab["xin"] + d
        assert osc_post.measure(tab)["dc_balance_mv"] == pytest.approx(12.0, rel=5e-3)


def test_osc_post_missing_and_garbled(tmp_path):
    assert run_post("osc_post.py", tmp_path).returncode != 0
    (tmp_path / "osc_wave.txt").write_text(" time ix xin\n 0 1 2\n 1 2 3\n")
    assert run_post("osc_post.py", tmp_path).returncode != 0


def test_passive_crystal_in_ngspice(tmp_path):
    # The bench crystal (benches/xtal.inc) started by its ISTART source and
    # left to ring into capacitors alone: no gain, so the envelope decays.
    assert shutil.which("ngspice"), "ngspice is required"
    deck = open(os.path.join(HERE, "cases", "passive_xtal.sp")).read()
    deck = deck.replace("XTAL_INC", os.path.join(ROOT, "benches", "xtal.inc"))
    (tmp_path / "run.sp").write_text(deck)
    r = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    tab = xm.read_table(str(tmp_path / "wave.txt"), need=["time", "ix"])
    ratio = xm.envelope_ratio(tab["time"], tab["ix"])
    assert 0.985 < ratio < 0.990
    _, amps = xm.cycle_amplitudes(tab["time"], tab["ix"])
    assert amps[0] == pytest.approx(500e-9, rel=0.02)

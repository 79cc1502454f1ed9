"""Short tests of scripts/freq_post.py (pushing_tran and codestep_osc benches)."""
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
import freq_post as fp  # noqa: E402

F0 = 32768.0
H = 0.15e-6


def run_post(mode, folder):
    return ph.run_post("freq_post.py", folder, mode)


def write_steady(folder, ppm, ain=0.19, cycles=300):
    t = np.arange(0, cycles / F0, H)
    f = F0 * (1 + ppm * 1e-6)
    with open(os.path.join(folder, "freq_wave.txt"), "w") as fh:
        fh.write(" time ix xin\n")
        for ti in t:
            fh.write(" %.12e %.6e %.6e\n" % (ti, 4e-7 * np.sin(2 * np.pi * f * ti),
                                             0.35 + ain * np.sin(2 * np.pi * f * ti)))


def test_steady_known_answer(tmp_path):
    write_steady(tmp_path, 10.0)
    f = figures(run_post("steady", tmp_path).stdout)
    assert f["f_tran_ppm"] == pytest.approx(10.0, abs=0.05)
    assert f["ain_mv"] == pytest.approx(190.0, rel=0.002)
    # twice the offset reads twice, a negative one reads negative
    write_steady(tmp_path, -20.0)
    assert figures(run_post("steady", tmp_path).stdout)["f_tran_ppm"] == pytest.approx(-20.0, abs=0.05)


def write_recovery(folder, tau, t_step=4.5776e-3, f1=5.0, f2=-40.0, total=16.785e-3):
    t = np.arange(0, total, H)
    dev = np.where(t < t_step, f1, f2 + (f1 - f2) * np.exp(-(t - t_step) / tau))
    phase = 2 * np.pi * np.cumsum(F0 * (1 + dev * 1e-6)) * H
    with open(os.path.join(folder, "codestep_osc_wave.txt"), "w") as fh:
        fh.write(" time ix xin xout\n")
        for ti, ph in zip(t, phase):
            fh.write(" %.12e %.6e %.6e %.6e\n" % (ti, 4e-7 * np.sin(ph), 0.35, 0.35))
    with open(os.path.join(folder, "codestep_osc_step.txt"), "w") as fh:
        fh.write("%g\n" % t_step)


def test_recovery_known_answer(tmp_path):
    # 45 ppm decaying with tau = 1 ms is within 0.5 ppm after tau ln 90 = 4.5 ms
    # (the 20-period window, 0.61 ms, ends that much later)
    write_recovery(tmp_path, 1e-3)
    f = figures(run_post("recovery", tmp_path).stdout)
    assert f["f_before_ppm"] == pytest.approx(5.0, abs=0.05)
    assert f["f_after_ppm"] == pytest.approx(-40.0, abs=0.1)
    assert 3.9 < f["t_recover_ms"] < 5.0
    # tau = 2 ms: about twice (the last 100 periods, the reference, are
    # then still 0.2 ppm short of the end value, which shortens it to ~8 ms)
    write_recovery(tmp_path, 2e-3)
    assert 7.5 < figures(run_post("recovery", tmp_path).stdout)["t_recover_ms"] < 9.0


def test_recovery_time_never_and_at_once():
    tc = np.arange(0, 400) / F0
    assert fp.recovery_time(tc, 0.0, fp.freq_ppm(tc)) == 0.0
    # 10 ppm away from the target throughout: the run's length after the step
    assert fp.recovery_time(tc, 0.0, fp.freq_ppm(tc) + 10) == pytest.approx(tc[-1])


def test_missing_and_garbled(tmp_path):
    assert run_post("steady", tmp_path).returncode != 0
    assert run_post("recovery", tmp_path).returncode != 0
    assert run_post("nonsense", tmp_path).returncode != 0
    write_steady(tmp_path, 0.0, cycles=100)  # too short: 200 periods needed
    assert run_post("steady", tmp_path).returncode != 0
    write_recovery(tmp_path, 1e-3)
    (tmp_path / "codestep_osc_step.txt").write_text("soon\n")
    assert run_post("recovery", tmp_path).returncode != 0
    (tmp_path / "codestep_osc_wave.txt").write_text(" time ix\n 0 1\n")
    assert run_post("recovery", tmp_path).returncode != 0

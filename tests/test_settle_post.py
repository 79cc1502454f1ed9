"""Short tests of scripts/settle_post.py (poweron and codestep benches)."""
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
import settle_post as sp  # noqa: E402
import xomeas as xm  # noqa: E402


def run_post(mode, folder):
    return ph.run_post("settle_post.py", folder, mode)


def test_last_excursion_known_answer():
    # 100 mV decaying with tau = 5 ms crosses 10 mV at tau ln 10 = 11.51 ms
    t = np.linspace(0, 60e-3, 60001)
    e = 0.1 * np.exp(-t / 5e-3)
    assert sp.last_excursion(t, e, 0.010) == pytest.approx(5e-3 * np.log(10), abs=2e-6)
    # twice the time constant reads twice the time (a factor-2 slip is seen)
    e2 = 0.1 * np.exp(-t / 10e-3)
    assert sp.last_excursion(t, e2, 0.010) == pytest.approx(2 * 5e-3 * np.log(10), abs=2e-6)
    assert sp.last_excursion(t, np.zeros_like(t), 0.010) == 0.0
    assert sp.last_excursion(t, np.full_like(t, 0.02), 0.010) == pytest.approx(60e-3)


def test_recovery_time_both_signs():
    t = np.linspace(0, 0.1, 100001)
    for sign in (1, -1):
        v = 0.35 + sign * 0.05 * (1 - np.exp(-t / 1e-4)) * np.exp(-t / 4e-3)
        r = sp.recovery_time(t, v, 0.35, 0.005)
        assert 8e-3 < r < 10e-3
    # judged against the target, not the start: a run that starts 8 mV off
    # (the code line's kick) and sits at the target from then on reads 0
    v = np.full_like(t, 0.35)
    v[0] = 0.342
    assert sp.recovery_time(t, v, 0.35, 0.005) == pytest.approx(0.0)
    assert sp.recovery_time(t, v, 0.34, 0.005) == pytest.approx(0.1)


def write_codestep(folder, tau_on, tau_off, op_shift=0.0):
    t = np.linspace(0, 0.12, 24001)
    for name, tau in (("on", tau_on), ("off", tau_off)):
        xin = 0.35 - 0.2 * np.exp(-t / tau)
        xin[0] = 0.342
        xout = np.full_like(t, 0.349)
        with open(os.path.join(folder, "codestep_%s.txt" % name), "w") as fh:
            fh.write(" time xin xout\n")
            for row in zip(t, xin, xout):
                fh.write(" %.9e %.9e %.9e\n" % row)
    for code in (0, 128):
        with open(os.path.join(folder, "op_code%d.txt" % code), "w") as fh:
            fh.write(".ic v(xout) = %.6g\n.ic v(xin) = %.6g\n" % (0.349 + op_shift, 0.35 + op_shift))


def test_codestep_picks_the_longer_in_both_orders(tmp_path):
    write_codestep(tmp_path, 2e-3, 6e-3)
    f = figures(run_post("codestep", tmp_path).stdout)
    assert f["t_on_ms"] == pytest.approx(2 * np.log(40), rel=0.01)
    assert f["t_off_ms"] == pytest.approx(6 * np.log(40), rel=0.01)
    assert f["t_codestep_ms"] == f["t_off_ms"]
    write_codestep(tmp_path, 6e-3, 2e-3)
    f = figures(run_post("codestep", tmp_path).stdout)
    assert f["t_codestep_ms"] == f["t_on_ms"] == pytest.approx(6 * np.log(40), rel=0.01)
    # operating points 20 mV away from where the pins settle: never back,
    # and the run's end (120 ms) is over the 100 ms limit
    write_codestep(tmp_path, 2e-3, 6e-3, op_shift=0.02)
    assert figures(run_post("codestep", tmp_path).stdout)["t_codestep_ms"] == pytest.approx(120.0)


def write_poweron(folder, taus, op_shift=0.0):
    t = np.linspace(0, 60e-3, 6001)
    names = [node for _, node in sp.POWERON_NODES]
    with open(os.path.join(folder, "poweron_wave.txt"), "w") as fh:
        fh.write(" time " + " ".join(names) + "\n")
        for ti in t:
            fh.write(" %.9e " % ti + " ".join("%.9e" % (0.3 * (1 - np.exp(-ti / tau))) for tau in taus) + "\n")
    with open(os.path.join(folder, "poweron_op.txt"), "w") as fh:
        fh.write("* Intermediate Transient Solution\n")
        for node in names:
            fh.write(".ic v(%s) = %.6g\n" % (node, 0.3 + op_shift))


def test_poweron_latest_node(tmp_path):
    taus = [1e-3] * len(sp.POWERON_NODES)
    taus[4] = 4e-3
    write_poweron(tmp_path, taus)
    f = figures(run_post("poweron", tmp_path).stdout)
    assert f["t_rfb_g2_ms"] == pytest.approx(4 * np.log(30), rel=0.01)
    assert f["t_settle_ms"] == f["t_rfb_g2_ms"]
    assert f["t_xin_ms"] == pytest.approx(np.log(30), rel=0.02)
    # an operating point 20 mV away from where the nodes settle: never reached
    write_poweron(tmp_path, taus, op_shift=0.02)
    assert figures(run_post("poweron", tmp_path).stdout)["t_settle_ms"] == pytest.approx(60.0)


def test_missing_and_garbled(tmp_path):
    assert run_post("poweron", tmp_path).returncode != 0
    assert run_post("codestep", tmp_path).returncode != 0
    write_codestep(tmp_path, 2e-3, 6e-3)
    os.remove(os.path.join(tmp_path, "op_code0.txt"))
    assert run_post("codestep", tmp_path).returncode != 0  # an operating point missing
    assert run_post("nonsense", tmp_path).returncode != 0
    write_poweron(tmp_path, [1e-3] * len(sp.POWERON_NODES))
    (tmp_path / "poweron_op.txt").write_text(".ic v(xin) 0.3\n")
    assert run_post("poweron", tmp_path).returncode != 0
    (tmp_path / "poweron_op.txt").write_text(".ic v(xin) = 0.3\n")
    assert run_post("poweron", tmp_path).returncode != 0  # other nodes missing
    with pytest.raises(xm.MeasError):
        sp.last_excursion([0.0], [1.0], 0.01)

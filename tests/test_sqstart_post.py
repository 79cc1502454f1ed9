"""Tests of scripts/sqstart_post.py: a known answer tight enough to catch a
factor of 2, inputs that must fail, and a clock that never follows."""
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
import sqstart_post as sp  # noqa: E402

F = 32768.0
T = 1.0 / F
VH = 1.2


def run_script(folder):
    return ph.run_post("sqstart_post.py", folder)


def square(t, t_start, duty=0.5, period=T):
    """CLK_OUT low until t_start, then a square of the given period with
    20 ns edges, high first."""
    ph = np.mod(t - t_start, period) / period
    v = np.where(ph < duty, VH, 0.0)
    return np.where(t < t_start, 0.0, v)


def write(folder, t, clk, vddh=None):
    vddh = np.full_like(t, VH) if vddh is None else vddh
    path = os.path.join(folder, "sqstart_clk.txt")
    with open(path, "w") as fh:
        fh.write(" time v(clk_out) v(vddh)\n")
        for row in zip(t, clk, vddh):
            fh.write(" ".join(f"{x:.9e}" for x in row) + "\n")
    return path


def test_known_answer_script(tmp_path):
    # clock starts at 12.3 crystal cycles: settle_cycles = 13 (a factor of 2
    # in the period would give 7 or 25)
    t = np.arange(0, 60 * T, 50e-9)
    write(tmp_path, t, square(t, 12.3 * T))
    r = run_script(tmp_path)
    assert r.returncode == 0, r.stderr
    assert r.stdout.strip() == "settle_cycles = 13"


def test_early_glitches_are_not_following():
    # a burst at half the period before 20.6 cycles, a proper clock after it
    t = np.arange(0, 70 * T, 50e-9)
    clk = np.where(t < 20.6 * T, square(t, 5.0 * T, period=T / 2), square(t, 20.6 * T))
    assert sp.settle_cycles(t, clk, VH) == 21


def test_duty_does_not_matter():
    t = np.arange(0, 60 * T, 50e-9)
    assert sp.settle_cycles(t, square(t, 3.5 * T, duty=0.3), VH) == 4


def test_never_follows_exits_nonzero(tmp_path):
    t = np.arange(0, 60 * T, 50e-9)
    write(tmp_path, t, np.zeros_like(t))
    r = run_script(tmp_path)
    assert r.returncode != 0
    assert "settle_cycles" not in r.stdout


def test_double_frequency_is_not_following(tmp_path):
    t = np.arange(0, 60 * T, 50e-9)
    write(tmp_path, t, square(t, 2.0 * T, period=T / 2))
    assert run_script(tmp_path).returncode != 0


def test_clock_that_stops_is_not_following(tmp_path):
    t = np.arange(0, 60 * T, 50e-9)
    clk = np.where(t < 40 * T, square(t, 2.0 * T), 0.0)
    write(tmp_path, t, clk)
    assert run_script(tmp_path).returncode != 0


def test_missing_file_exits_nonzero(tmp_path):
    r = run_script(tmp_path)
    assert r.returncode != 0
    assert "settle_cycles" not in r.stdout


def test_garbled_file_exits_nonzero(tmp_path):
    with open(os.path.join(tmp_path, "sqstart_clk.txt"), "w") as fh:
        fh.write(" time v(clk_out) v(vddh)\n0 1.2 oops\n" * 200)
    assert run_script(tmp_path).returncode != 0


def test_wrong_columns_exits_nonzero(tmp_path):
    t = np.arange(0, 30 * T, 50e-9)
    path = os.path.join(tmp_path, "sqstart_clk.txt")
    np.savetxt(path, np.column_stack([t, square(t, T)]), header="time clk")
    assert run_script(tmp_path).returncode != 0

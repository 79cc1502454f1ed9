"""Short tests of scripts/logic_run.py's readers (logic bench)."""
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import logic_run as lr  # noqa: E402


def line(xtal, kind="in", code=60, best=60, err=0.25, fails=0):
    return (f"TRIM xtal_ppm={xtal:.3f} kind={kind} code={code} best={best} "
            f"error_ppm={err:.4f} done_s=6.5000 failures={fails}")


def test_parse_trim_known_answer():
    r = lr.parse_trim("FAIL: something\n" + line(-13.7, code=35, best=36, err=-0.5, fails=1) + "\n- $finish\n")
    assert r == {"kind": "in", "xtal_ppm": -13.7, "code": 35, "best": 36,
                 "error_ppm": -0.5, "done_s": 6.5, "failures": 1}


@pytest.mark.parametrize("text", [
    "",                                                       # no result line
    line(0) + "\n" + line(1),                                 # two
    line(0).replace("code=60", "code=6x0"),                   # garbled number
    line(0).replace("failures=0", "failures=-1"),             # negative count
    line(0).replace("kind=in", "kind=maybe"),                 # unknown kind: not a result line
])
def test_parse_trim_bad_fails(text):
    with pytest.raises(lr.BenchError):
        lr.parse_trim(text)


def test_summarize_worst_error_and_failures_both_orders():
    a = lr.parse_trim(line(-20, err=-2.5))
    b = lr.parse_trim(line(20, err=0.75, fails=2))
    out_of_range = lr.parse_trim(line(-60, kind="out", code=0, best=0, err=-20.0))
    dead = lr.parse_trim(line(0, kind="dead", code=128, best=55, err=-41.0, fails=1))
    for rows in ([a, b, out_of_range, dead], [dead, out_of_range, b, a]):
        failures, err_max = lr.summarize([(str(i), r) for i, r in enumerate(rows)])
        assert failures == 3
        assert err_max == pytest.approx(2.5)     # |-2.5|, not 0.75, and not the out-of-range -20


def test_summarize_missing_run_counts_as_failure():
    failures, _ = lr.summarize([("a", lr.parse_trim(line(0))), ("b", None)])
    assert failures == 1


def test_summarize_nothing_in_range_fails():
    with pytest.raises(lr.BenchError):
        lr.summarize([("dead", lr.parse_trim(line(0, kind="dead")))])
    with pytest.raises(lr.BenchError):
        lr.summarize([])


def test_parse_reset():
    assert lr.parse_reset("reset_samples = 226\nreset_unknown = 3\n") == 3
    with pytest.raises(lr.BenchError):
        lr.parse_reset("reset_samples = 226\n")
    with pytest.raises(lr.BenchError):
        lr.parse_reset("reset_unknown = 0\nreset_unknown = 0\n")
    with pytest.raises(lr.BenchError):
        lr.parse_reset("reset_unknown = x\n")

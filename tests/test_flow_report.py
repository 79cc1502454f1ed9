"""Short tests of scripts/flow_report.py (figures of flow/run.sh)."""
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import flow_report as fr  # noqa: E402

DRC_TWO = """violation type: Short
	srcs: net12 net40
	bbox = ( 10.1, 20.2 ) - ( 10.3, 20.4 ) on Layer Metal2
violation type: Metal2.MinStp
	srcs: net7
	bbox = ( 1.0, 2.0 ) - ( 1.2, 2.1 ) on Layer Metal2
"""


def log(corner, setup, hold, ant=0):
    return (f"[INFO] some tool output\nsawxo_report corner={corner} setup_ns={setup} hold_ns={hold}\n"
            f"[INFO ANT-0002] Found {ant} net violations.\nsawxo_report antenna_nets={ant}\n")


def test_known_answer_and_worst_in_both_orders():
    a = ("slow.log", log("slow", "81.2500", "0.4100", 1))
    b = ("fast.log", log("fast", "90.0000", "0.1200", 0))
    for order in ([a, b], [b, a]):
        out = fr.figures(DRC_TWO, order)
        assert out["drc_violations"] == 2
        assert out["antenna_violations"] == 1
        assert out["violations"] == 3
        assert out["setup_slack_ns"] == pytest.approx(81.25)   # the slow corner's
        assert out["hold_slack_ns"] == pytest.approx(0.12)     # the fast corner's
        assert out["setup_slack_fast_ns"] == pytest.approx(90.0)


def test_negative_slack_kept_with_its_sign():
    out = fr.figures("", [("s", log("slow", "-1.5", "0.2")), ("f", log("fast", "3.0", "-0.25"))])
    assert out["setup_slack_ns"] == pytest.approx(-1.5)
    assert out["hold_slack_ns"] == pytest.approx(-0.25)
    assert out["violations"] == 0


@pytest.mark.parametrize("text", [
    "",                                                                   # nothing
    "sawxo_report antenna_nets=0\n",                                      # no slack line
    log("slow", "1.0", "0.1").replace("sawxo_report antenna_nets=0\n", ""),  # no antenna line
    log("slow", "nan", "0.1"),                                            # not finite
    log("slow", "1.0", "x0.1"),                                           # garbled
    log("slow", "1.0", "0.1") + "sawxo_report corner=slow setup_ns=2 hold_ns=2\n",  # twice
    log("slow", "1.0", "0.1", 0).replace("antenna_nets=0", "antenna_nets=-1"),
    log("slow", "1.0", "0.1") + "sawxo_report error: SAWXO_SPEF is not set\n",
])
def test_bad_corner_log_fails(text):
    with pytest.raises(fr.ReportError):
        fr.figures("", [("slow.log", text)])


def test_same_corner_twice_fails():
    with pytest.raises(fr.ReportError):
        fr.figures("", [("a", log("slow", "1", "1")), ("b", log("slow", "2", "2"))])


def test_missing_file_fails_the_command(tmp_path):
    good = tmp_path / "slow.log"
    good.write_text(log("slow", "1.0", "0.3"))
    drc = tmp_path / "drc.rpt"
    drc.write_text("")
    cmd = [sys.executable, os.path.join(ROOT, "scripts", "flow_report.py")]
    p = subprocess.run(cmd + ["--drc", str(drc), str(good)], capture_output=True, text=True)
    assert p.returncode == 0
    assert "violations = 0" in p.stdout and "hold_slack_ns = 0.3000" in p.stdout
    p = subprocess.run(cmd + ["--drc", str(tmp_path / "none.rpt"), str(good)], capture_output=True, text=True)
    assert p.returncode != 0 and "missing" in p.stderr
    p = subprocess.run(cmd + ["--drc", str(drc), str(good), str(tmp_path / "fast.log")],
                       capture_output=True, text=True)
    assert p.returncode != 0 and "violations =" not in p.stdout

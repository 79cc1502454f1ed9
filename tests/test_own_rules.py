"""Tests of the own DRC deck (rules/sawxo_own.drc) on the layouts of
tests/gen_rule_cases.py: each rule flags its failing case, and only there;
its clean cases, boundaries included, have no marker; a missing input or top
cell stops the deck with an error. KLayout runs as a program (klayout -b):
the cases in one process (the deck run once per layout, as a macro), the
marker places and the failures with the sign-off's command line."""
import collections
import os
import re
import shutil
import subprocess
import xml.etree.ElementTree as ElementTree

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
DECK = os.path.join(ROOT, "rules", "sawxo_own.drc")
GEN = os.path.join(HERE, "gen_rule_cases.py")
RULES = {"LU_b", "M1_wide_space", "Mx_wide_space", "Mx_wide10_space", "TM2_wide_space"}

# case: the rule that must flag it once, or None for a clean case
EXPECT = {
    "lu_b_clean": None,
    "lu_b_fail": "LU_b",
    "lu_b_round_clean": None,
    "lu_b_round_fail": "LU_b",
    "m1_wide_clean": None,
    "m1_wide_fail": "M1_wide_space",
    "m1_wide_short": None,
    "m1_wide_run1": None,
    "m1_wide_both": "M1_wide_space",
    "m1_wide_w030": None,
    "m1_wide_fill": "M1_wide_space",
    "m2_wide_clean": None,
    "m2_wide_fail": "Mx_wide_space",
    "m2_wide_short": None,
    "m2_wide_w035": None,
    "m5_wide_fail": "Mx_wide_space",
    "m1_wide10_clean": None,
    "m1_wide10_fail": "Mx_wide10_space",
    "m1_wide10_short": None,
    "m1_wide10_w10": None,
    "m3_wide10_fail": "Mx_wide10_space",
    "tm2_wide_clean": None,
    "tm2_wide_fail": "TM2_wide_space",
    "tm2_wide_short": None,
    "tm2_wide_narrow": None,
}


def klayout():
    path = shutil.which("klayout")
    assert path, "klayout is required on PATH"
    return path


@pytest.fixture(scope="module")
def cases():
    """The generator's layouts, {case: path}, written afresh for this run."""
    run = subprocess.run([klayout(), "-b", "-r", GEN], capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    written = {os.path.basename(p)[:-4]: p for p in run.stdout.split() if p.endswith(".gds")}
    assert set(written) == set(EXPECT)
    inside = os.path.realpath(os.path.join(ROOT, "build", "rule_cases")) + os.sep
    assert all(os.path.realpath(path).startswith(inside) for path in written.values())
    return written


def run_deck(report, *defines):
    """The deck as the sign-off runs it: klayout -b -r DECK -rd name=value ..."""
    argv = [klayout(), "-b", "-r", DECK]
    for define in (*defines, f"report={report}", "thr=1", "threads=1"):
        argv += ["-rd", define]
    return subprocess.run(argv, capture_output=True, text=True, timeout=120)


# Runs the deck once per line of $jobs (input TAB report), top cell TOP.
BATCH = """File.readlines($jobs, chomp: true).each do |line|
  $input, $report = line.split("\\t")
  $top_cell = "TOP"
  RBA::Macro::new($deck).run
end
"""


def markers(report):
    """(declared rules, {rule: [marker text]}, top cell) from a report."""
    root = ElementTree.parse(report).getroot()
    rules = {c.findtext("name") for c in root.iterfind(".//categories/category")}
    found = collections.defaultdict(list)
    for item in root.iterfind("items/item"):
        found[item.findtext("category").strip("'\"")].append(item.findtext("values/value"))
    return rules, dict(found), root.findtext("top-cell")


@pytest.fixture(scope="module")
def results(cases, tmp_path_factory):
    """{case: markers(report)} for every case, from one KLayout process."""
    folder = tmp_path_factory.mktemp("own_rules")
    driver, jobs = folder / "batch.rb", folder / "jobs.txt"
    driver.write_text(BATCH)
    jobs.write_text("".join(f"{cases[c]}\t{folder / c}.lyrdb\n" for c in sorted(cases)))
    run = subprocess.run([klayout(), "-b", "-r", str(driver), "-rd", f"deck={DECK}", "-rd", f"jobs={jobs}"],
                         capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr
    return {c: markers(folder / f"{c}.lyrdb") for c in cases}


def numbers(text):
    return [float(x) for x in re.findall(r"-?\d+(?:\.\d+)?", text)]


@pytest.mark.parametrize("case", sorted(EXPECT))
def test_case(case, results):
    rules, found, top = results[case]
    assert rules == RULES and top == "TOP"
    rule = EXPECT[case]
    if rule is None:
        assert found == {}, found
    else:
        # one marker, of that rule alone: a facing pair is not counted twice
        assert list(found) == [rule] and len(found[rule]) == 1, found


def test_lu_b_marks_the_far_part_only(cases, tmp_path):
    # N+ from x = 2 to 26, tie up to x = 1: the marker is x = 21..26, y = 0..1
    report = tmp_path / "own.lyrdb"
    run = run_deck(report, f"input={cases['lu_b_fail']}", "top_cell=TOP", "topcell=TOP")
    assert run.returncode == 0, run.stdout + run.stderr
    rules, found, top = markers(report)
    assert rules == RULES and top == "TOP" and list(found) == ["LU_b"]
    (marker,) = found["LU_b"]
    assert marker.startswith("polygon:")
    xy = numbers(marker)
    assert (min(xy[0::2]), max(xy[0::2]), min(xy[1::2]), max(xy[1::2])) == (21.0, 26.0, 0.0, 1.0)


def test_m1_marker_is_the_facing_edges(cases, tmp_path):
    report = tmp_path / "own.lyrdb"
    run = run_deck(report, f"input={cases['m1_wide_fail']}", "top_cell=TOP", "topcell=TOP")
    assert run.returncode == 0, run.stdout + run.stderr
    rules, found, top = markers(report)
    assert rules == RULES and top == "TOP" and list(found) == ["M1_wide_space"]
    (marker,) = found["M1_wide_space"]
    assert marker.startswith("edge-pair:")
    xy = numbers(marker)
    assert sorted(set(xy[0::2])) == [0.5, 0.7] and sorted(set(xy[1::2])) == [0.0, 2.0]


def test_missing_input_fails(cases, tmp_path):
    report = tmp_path / "own.lyrdb"
    run = run_deck(report, f"input={tmp_path / 'absent.gds'}", "top_cell=TOP")
    assert run.returncode != 0
    assert "absent.gds" in run.stdout + run.stderr
    assert not report.exists()


def test_no_input_given_fails(tmp_path):
    report = tmp_path / "own.lyrdb"
    run = run_deck(report, "top_cell=TOP")
    assert run.returncode != 0
    assert "no input layout" in run.stdout + run.stderr
    assert not report.exists()


def test_unknown_top_cell_fails(cases, tmp_path):
    report = tmp_path / "own.lyrdb"
    run = run_deck(report, f"input={cases['lu_b_clean']}", "top_cell=NOT_THERE")
    assert run.returncode != 0
    assert "NOT_THERE" in run.stdout + run.stderr
    assert not report.exists()

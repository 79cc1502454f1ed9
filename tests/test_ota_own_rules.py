"""The project's own rule deck (rules/sawxo_own.drc) on the drawn OTA.

The sign-off's analog configuration does not take an own deck (signoff/
pending, drc_own_rules), so this test stands in: it runs the deck as the
sign-off would on build/gds/sawxo_ota.gds, which `make layout` writes
before the tests, and holds the cell to zero markers of every rule. A
missing GDS fails (the layout must be built first).
"""
import os

from test_own_rules import DECK, ROOT, markers, run_deck

GDS = os.path.join(ROOT, "build", "gds", "sawxo_ota.gds")
RULES = {"LU_b", "M1_wide_space", "Mx_wide_space", "Mx_wide10_space", "TM2_wide_space"}


def test_drawn_ota_has_no_own_rule_marker(tmp_path):
    assert os.path.isfile(GDS), "build/gds/sawxo_ota.gds missing: run `make layout` first"
    report = tmp_path / "ota_own.lyrdb"
    run = run_deck(report, f"input={GDS}", "top_cell=sawxo_ota")
    assert run.returncode == 0, run.stdout + run.stderr
    declared, found, top = markers(report)
    assert RULES <= declared, declared
    assert top == "sawxo_ota"
    assert found == {}, found
    assert os.path.isfile(DECK)

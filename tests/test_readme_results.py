"""Short tests of scripts/readme_results.py: the section is replaced whole
and nothing else moves; a table without its header or a README without the
section fails."""
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "scripts"))
import readme_results as rr  # noqa: E402

TABLE = "| Row | Limit | Worst |\n|---|---|---|\n| a | at most 1 | 0.5 |\n"
README = "# T\n\nintro\n\n## Results\n\nold text\n\n| old |\n\n## Commands\n\nkeep\n"


def test_replaces_only_the_section():
    out = rr.replace_results(README, rr.section(TABLE, "Run X."))
    assert out.startswith("# T\n\nintro\n\n## Results\n\nRun X.\n\n| Row | Limit | Worst |")
    assert "old text" not in out and "| old |" not in out
    assert out.endswith("## Commands\n\nkeep\n")
    assert out.count("## Results") == 1


def test_table_without_header_fails():
    with pytest.raises(ValueError):
        rr.section("| a | b |\n", "Run X.")
    with pytest.raises(ValueError):
        rr.section("", "Run X.")


def test_readme_without_section_fails():
    with pytest.raises(ValueError):
        rr.replace_results("# T\n\n## Commands\n", rr.section(TABLE, "Run X."))
    with pytest.raises(ValueError):
        rr.replace_results("# T\n\n## Results\n\ntext only\n", rr.section(TABLE, "Run X."))


def test_missing_file_exits_nonzero(tmp_path):
    assert rr.main(["x", str(tmp_path / "none.md"), "Run X."]) == 1
    assert rr.main(["x"]) == 2

"""Writes the README's "Results" section from a sign-off run's table.

  python3 scripts/readme_results.py TABLE_MD "RUN TEXT"

TABLE_MD is the run's build/signoff/sawxo/spec/table.md, copied in as it
is; RUN TEXT is the paragraph that names the run (commit, date, verdicts,
CI time). The section runs from the line "## Results" to the next "## "
heading of README.md, which this replaces. Exits non-zero when the table
has no header row or README.md has no Results section.
"""
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def section(table_text, run_text):
    lines = table_text.strip().splitlines()
    if not lines or not lines[0].startswith("| Row |"):
        raise ValueError("the table has no header row")
    return "## Results\n\n" + run_text.strip() + "\n\n" + "\n".join(lines) + "\n\n"


def replace_results(readme, new):
    start = readme.find("\n## Results\n")
    if start < 0:
        raise ValueError("README.md has no Results section")
    end = readme.find("\n## ", start + 1)
    if end < 0:
        raise ValueError("README.md has no heading after Results")
    return readme[:start + 1] + new + readme[end + 1:]


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as fh:
            new = section(fh.read(), argv[2])
        path = os.path.join(ROOT, "README.md")
        with open(path) as fh:
            text = replace_results(fh.read(), new)
    except (OSError, ValueError) as e:
        print(f"readme_results: {e}", file=sys.stderr)
        return 1
    with open(path, "w") as fh:
        fh.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

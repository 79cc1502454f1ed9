"""Layouts that exercise rules/sawxo_own.drc: for each rule a clean case and a
failing one, each a GDS with top cell TOP in build/rule_cases/.

Runs with any Python that has the klayout module, or inside KLayout:
    python3 tests/gen_rule_cases.py
    klayout -b -r tests/gen_rule_cases.py
Prints the files that it wrote, one a line.
"""
import os
import sys

try:
    import klayout.db as db
except ImportError:  # inside KLayout's own Python
    import pya as db

HERE = os.path.dirname(os.path.abspath(__file__))
OUT = os.path.join(os.path.dirname(HERE), "build", "rule_cases")
TOP = "TOP"

# GDS layer/datatype, as in the kit's KLayout layer table
ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
M1, M2, M3, M5, TM2 = (8, 0), (10, 0), (30, 0), (67, 0), (134, 0)
M1_FILL = (8, 22)


def pair(width_a, width_b, gap, run_a, run_b=None, y_b=0.0):
    """Two vertical lines side by side: A at x = 0, B gap um to its right.
    run_a and run_b are their lengths; B starts y_b um above A's foot."""
    run_b = run_a if run_b is None else run_b
    return [(0.0, 0.0, width_a, run_a),
            (width_a + gap, y_b, width_a + gap + width_b, y_b + run_b)]


def tie(x, y, w=1.0, h=1.0):
    """A substrate tie: P+ Activ (Activ under pSD) outside NWell."""
    return [(ACTIV, (x, y, x + w, y + h)), (PSD, (x - 0.2, y - 0.2, x + w + 0.2, y + h + 0.2))]


# name: list of (layer, (x1, y1, x2, y2) in um[, cell]); a cell other than TOP
# is placed once in TOP, unmoved
CASES = {
    # LU_b: tie at x = 0..1; N+ Activ from x = 2 to 20 (far end 19 um away),
    # N+ in an NWell 40 um away (an n-well tap, not in the rule)
    "lu_b_clean": tie(0, 0) + [(ACTIV, (2.0, 0.0, 20.0, 1.0)),
                               (ACTIV, (41.0, 0.0, 43.0, 1.0)), (NWELL, (40.0, -1.0, 44.0, 2.0))],
    # LU_b: the same N+ area runs to x = 26: its far end is 25 um from the tie
    "lu_b_fail": tie(0, 0) + [(ACTIV, (2.0, 0.0, 26.0, 1.0))],
    # LU_b is a true distance: an N+ square 22.5 degrees off the tie's corner
    # (1, 1), where an octagonal sizing of the tie would reach 21.6 um; its far
    # corner 19.9 um away (clean), and 20.1 um away (fail)
    "lu_b_round_clean": tie(0, 0) + [(ACTIV, (18.885, 8.115, 19.385, 8.615))],
    "lu_b_round_fail": tie(0, 0) + [(ACTIV, (19.070, 8.192, 19.570, 8.692))],

    # M1_wide_space: 0.5 um line beside a 0.16 um line over 2 um
    "m1_wide_clean": [(M1, b) for b in pair(0.5, 0.16, 0.23, 2.0)],
    "m1_wide_fail": [(M1, b) for b in pair(0.5, 0.16, 0.20, 2.0)],
    # 0.20 um over a run of 0.8 um, and of exactly 1.0 um: not above 1 um
    "m1_wide_short": [(M1, b) for b in pair(0.5, 0.16, 0.20, 2.0, 0.8, 0.6)],
    "m1_wide_run1": [(M1, b) for b in pair(0.5, 0.16, 0.20, 2.0, 1.0, 0.5)],
    # two wide lines at 0.20 um over 1.01 um: one marker, not one per line
    "m1_wide_both": [(M1, b) for b in pair(0.5, 0.5, 0.20, 1.01)],
    # a line exactly 0.30 um wide is not wider than 0.3 um
    "m1_wide_w030": [(M1, b) for b in pair(0.30, 0.16, 0.20, 2.0)],
    # fill is on the mask: a wide fill shape 0.20 um from a drawn line
    "m1_wide_fill": [(M1_FILL, (0.0, 0.0, 0.5, 2.0)), (M1, (0.7, 0.0, 0.86, 2.0))],

    # Mx_wide_space on Metal2: 0.5 um line beside a 0.2 um line over 2 um
    "m2_wide_clean": [(M2, b) for b in pair(0.5, 0.2, 0.24, 2.0)],
    "m2_wide_fail": [(M2, b) for b in pair(0.5, 0.2, 0.22, 2.0)],
    "m2_wide_short": [(M2, b) for b in pair(0.5, 0.2, 0.22, 2.0, 0.8, 0.6)],
    # a 0.35 um line is wide on Metal1 but not on Metal2..Metal5
    "m2_wide_w035": [(M2, b) for b in pair(0.35, 0.2, 0.22, 2.0)],
    # Metal5, with one line in a child cell: the deck reads the whole hierarchy
    "m5_wide_fail": [(M5, b, cell) for b, cell in zip(pair(0.5, 0.2, 0.22, 2.0), (TOP, "LINE"))],

    # Mx_wide10_space: two 12 um wide lines, 20 um long
    "m1_wide10_clean": [(M1, b) for b in pair(12.0, 12.0, 0.6, 20.0)],
    "m1_wide10_fail": [(M1, b) for b in pair(12.0, 12.0, 0.5, 20.0)],
    # 0.5 um over a run of 9 um, and between lines only 10 um wide
    "m1_wide10_short": [(M1, b) for b in pair(12.0, 12.0, 0.5, 20.0, 9.0, 5.0)],
    "m1_wide10_w10": [(M1, b) for b in pair(10.0, 10.0, 0.5, 20.0)],
    "m3_wide10_fail": [(M3, b) for b in pair(12.0, 12.0, 0.5, 20.0)],

    # TM2_wide_space: two 6 um wide TopMetal2 lines, 60 um long
    "tm2_wide_clean": [(TM2, b) for b in pair(6.0, 6.0, 5.0, 60.0)],
    "tm2_wide_fail": [(TM2, b) for b in pair(6.0, 6.0, 4.5, 60.0)],
    # 4.5 um over a run of 40 um, and between 4 um lines
    "tm2_wide_short": [(TM2, b) for b in pair(6.0, 6.0, 4.5, 60.0, 40.0, 10.0)],
    "tm2_wide_narrow": [(TM2, b) for b in pair(4.0, 4.0, 4.5, 60.0)],
}


def write(name, shapes, folder):
    layout = db.Layout()
    layout.dbu = 0.001
    cells = {TOP: layout.create_cell(TOP)}
    for (layer, datatype), box, *cell in shapes:
        owner = cell[0] if cell else TOP
        if owner not in cells:
            cells[owner] = layout.create_cell(owner)
            cells[TOP].insert(db.CellInstArray(cells[owner].cell_index(), db.Trans()))
        cells[owner].shapes(layout.layer(layer, datatype)).insert(db.DBox(*box))
    path = os.path.join(folder, name + ".gds")
    part = os.path.join(folder, "%s.%d.tmp.gds" % (name, os.getpid()))  # whole files only
    layout.write(part)
    os.replace(part, path)
    return path


def main():
    os.makedirs(OUT, exist_ok=True)
    for name, shapes in CASES.items():
        print(write(name, shapes, OUT))
    sys.stdout.flush()


if __name__ == "__main__":
    main()

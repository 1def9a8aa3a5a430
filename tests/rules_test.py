import os
import subprocess
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "layout", "rules.py")
FOLDER = os.path.join(ROOT, "build", "rules_test")

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METAL1, METAL2, METAL3, TOPMETAL2 = (8, 0), (10, 0), (30, 0), (134, 0)


def write(name, boxes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for spec, left, bottom, right, top_edge in boxes:
        top.shapes(layout.layer(*spec)).insert(db.DBox(left, bottom, right, top_edge))
    path = os.path.join(FOLDER, name + ".gds")
    layout.write(path)
    return path


def run(path):
    result = subprocess.run([sys.executable, SCRIPT, path], capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


# LATCH-UP CASES
# An N+ area 2 um square and a tie, the farthest corner of the N+ a given distance from the tie

def tie_at(reach, extra=()):
    return [(ACTIV, 0, 0, 2, 2), (ACTIV, reach, 0, reach + 1, 2), (PSD, reach - 0.1, -0.1, reach + 1.1, 2.1)] + list(extra)


def diagonal_tie(reach):
    offset = reach / 2 ** 0.5
    return [(ACTIV, 0, 0, 2, 2), (ACTIV, offset, offset, offset + 1, offset + 1),
            (PSD, offset - 0.1, offset - 0.1, offset + 1.1, offset + 1.1)]


# WIDE-LINE CASES
# A wide line and a narrow one side by side over a run, the wide one below or above

def pair(layer, wide, narrow, run, space, wide_first):
    if wide_first:
        return [(layer, 0, 0, run, wide), (layer, 0, wide + space, run, wide + space + narrow)]
    return [(layer, 0, 0, run, narrow), (layer, 0, narrow + space, run, narrow + space + wide)]


CASES = [
    ("tie_inside", tie_at(19.9), 0),
    ("tie_outside", tie_at(20.1), 1),
    ("tie_diagonal_inside", diagonal_tie(19.9), 0),
    ("tie_diagonal_outside", diagonal_tie(20.1), 1),
    ("tie_none", [(ACTIV, 0, 0, 2, 2)], 1),
    ("nplus_in_well", [(ACTIV, 0, 0, 2, 2), (NWELL, -1, -1, 3, 3)], 0),
    ("tie_in_well", tie_at(5, [(NWELL, 4, -1, 7, 3)]), 1),
    ("long_nplus", [(ACTIV, 0, 0, 30, 1), (ACTIV, -2, 0, -1, 1), (PSD, -2.1, -0.1, -0.9, 1.1)], 1),
]
for order, wide_first in (("wide_first", True), ("narrow_first", False)):
    CASES += [
        ("metal1_above_%s" % order, pair(METAL1, 0.5, 0.16, 5, 0.23, wide_first), 0),
        ("metal1_below_%s" % order, pair(METAL1, 0.5, 0.16, 5, 0.21, wide_first), 1),
        ("metal3_above_%s" % order, pair(METAL3, 0.6, 0.2, 5, 0.25, wide_first), 0),
        ("metal3_below_%s" % order, pair(METAL3, 0.6, 0.2, 5, 0.23, wide_first), 1),
        ("metal2_huge_above_%s" % order, pair(METAL2, 12, 0.2, 20, 0.61, wide_first), 0),
        ("metal2_huge_below_%s" % order, pair(METAL2, 12, 0.2, 20, 0.59, wide_first), 1),
        ("topmetal2_above_%s" % order, pair(TOPMETAL2, 6, 2, 60, 5.1, wide_first), 0),
        ("topmetal2_below_%s" % order, pair(TOPMETAL2, 6, 2, 60, 4.9, wide_first), 1),
    ]
CASES += [
    ("metal1_at_width", pair(METAL1, 0.3, 0.16, 5, 0.19, True), 0),
    ("metal1_short_run", pair(METAL1, 0.5, 0.16, 0.9, 0.19, True), 0),
    ("metal2_huge_short_run", pair(METAL2, 12, 0.3, 9.5, 0.3, True), 0),
    ("topmetal2_short_run", pair(TOPMETAL2, 6, 2, 45, 4.0, True), 0),
]


def main():
    os.makedirs(FOLDER, exist_ok=True)
    failures = 0

    checks = [(name, write(name, boxes), expected) for name, boxes, expected in CASES]

    # Unreadable inputs
    good = checks[0][1]
    garbled = os.path.join(FOLDER, "garbled.gds")
    with open(garbled, "wb") as handle:
        handle.write(bytes(range(256)) * 8)
    truncated = os.path.join(FOLDER, "truncated.gds")
    with open(good, "rb") as source, open(truncated, "wb") as handle:
        handle.write(source.read()[:60])
    empty = os.path.join(FOLDER, "empty.gds")
    open(empty, "wb").close()
    checks += [("missing", os.path.join(FOLDER, "missing.gds"), 2), ("garbled", garbled, 2),
               ("truncated", truncated, 2), ("empty", empty, 2)]

    for name, path, expected in checks:
        code, output = run(path)
        if code != expected:
            failures += 1
            print("FAIL %s: exit %d, expected %d" % (name, code, expected))
            print(output)
        else:
            print("ok   %s: exit %d" % (name, code))
    print("%d of %d cases failed" % (failures, len(checks)))
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())

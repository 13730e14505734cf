# ============================================================================
# make_gds.py    ring test case from JSON rectangles to GDS
# ============================================================================

import json
import sys

import klayout.db as db

# Written out here rather than taken from the check, so a wrong number in
# either place fails the tests.
#           name     layer  datatype
NUMBERS = {
    "tap":  (65,    44),
    "psdm": (94,    20),
    "li1":  (67,    20),
    "met1": (68,    20),
}


def main(source, target):
    with open(source) as handle:
        case = json.load(handle)

    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(case["cell"])
    for name, boxes in case["layers"].items():
        index = layout.layer(*NUMBERS[name])
        for x1, y1, x2, y2 in boxes:
            cell.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    layout.write(target)


if __name__ == "__main__":
    main(*sys.argv[1:])

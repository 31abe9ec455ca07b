"""Writes small GDS cases for the latch-up reach check, one rule edge each.

Usage: $PYTHON_EXE tests/cases/latchup_cases.py OUT_DIR
"""

import math
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "rules"))
from guard import ACTIV, CONT, NWELL, PSD  # noqa: E402

UM = 1000


def box(x0, y0, x1, y1):
    return db.Box(round(x0 * UM), round(y0 * UM), round(x1 * UM), round(y1 * UM))


def write(path, shapes):
    layout = db.Layout()
    layout.dbu = 1.0 / UM
    cell = layout.create_cell("case")
    for layer, boxes in shapes.items():
        index = layout.layer(*layer)
        for item in boxes:
            cell.shapes(index).insert(item)
    layout.write(path)


# a contacted p+ tie from x = 0 to 1 um, and n+ diffusion reaching x = far
def substrate(far, contact=True):
    tie = box(0, 0, 1, 1)
    shapes = {ACTIV: [tie, box(2, 0, far, 1)], PSD: [box(-0.1, -0.1, 1.1, 1.1)]}
    if contact:
        shapes[CONT] = [box(0.42, 0.42, 0.58, 0.58)]
    return shapes


# a contacted n+ tie and p+ diffusion reaching x = far, in one NWell or two
def well(far, wells=1):
    shapes = {ACTIV: [box(0, 0, 1, 1), box(2, 0, far, 1)], PSD: [box(1.9, -0.1, far + 0.1, 1.1)],
              CONT: [box(0.42, 0.42, 0.58, 0.58)]}
    if wells == 1:
        shapes[NWELL] = [box(-1, -1, far + 1, 2)]
    else:
        shapes[NWELL] = [box(-1, -1, 1.5, 2), box(1.5 + 0.01, -1, far + 1, 2)]
    return shapes


# a square of n+ whose far corner lies at distance from the tie's top right corner, on a slant
def slant(distance):
    corner = 1 + distance / math.sqrt(2)
    shapes = substrate(2.5)
    shapes[ACTIV] = [box(0, 0, 1, 1), box(corner - 0.5, corner - 0.5, corner, corner)]
    return shapes


def main(out):
    os.makedirs(out, exist_ok=True)
    cases = {
        "lub_at_limit": substrate(21.0),
        "lub_just_past": substrate(21.005),
        "lub_no_contact": substrate(5.0, contact=False),
        "lua_at_limit": well(21.0),
        "lua_just_past": well(21.005),
        "lua_other_well": well(5.0, wells=2),
        "slant_inside": slant(19.97),
        "slant_past": slant(20.01),
    }
    two = substrate(3.0)
    two[ACTIV] += [box(30, 0, 31, 1), box(-31, 0, -30, 1)]
    cases["two_far"] = two
    for name, shapes in cases.items():
        write(os.path.join(out, f"{name}.gds"), shapes)

    layout = db.Layout()
    layout.create_cell("empty")
    layout.write(os.path.join(out, "empty.gds"))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))

"""Latch-up reach of the substrate and well ties on GDS files (SG13G2 Layout
Rules, section 7.2.2, rules LU.a and LU.b).

Usage: $PYTHON_EXE rules/latchup.py FILE.gds [FILE.gds ...]
Exit 0 when every file passes, 1 when a rule fails, 2 when a file can't be read.
"""

import math
import sys

import klayout.db as db

from guard import ACTIV, CONT, NWELL, PSD, load, place, region, run

REACH_UM = 20.0
SIDES = 64


# The reach is a polygon inside the circle with corners on the axes, so it
# is exact along x and y and short by at most 25 nm on a slant.
def reach(ties, dbu):
    if ties.is_empty():
        return db.Region()
    radius = REACH_UM / dbu
    disc = db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / SIDES)),
                                round(radius * math.sin(2 * math.pi * k / SIDES)))
                       for k in range(SIDES)])
    result = ties.minkowski_sum(disc)
    result.merge()
    return result


def far_parts(diffusion, ties, dbu):
    """The parts of diffusion farther than REACH_UM from every tie."""
    return (diffusion - reach(ties, dbu)).merged()


def check_file(path):
    layout, cell = load(path)
    if cell.bbox().empty():
        return [f"{path}: cell {cell.name} holds no shapes"], []
    dbu = layout.dbu
    activ = region(layout, cell, ACTIV)
    contacts = region(layout, cell, CONT)
    psd = region(layout, cell, PSD)
    nwell = region(layout, cell, NWELL)
    n_plus = activ - psd
    p_plus = activ & psd

    problems = []
    substrate_ties = (p_plus - nwell).interacting(contacts)
    for part in far_parts(n_plus - nwell, substrate_ties, dbu).each():
        problems.append(f"LU.b: n+ diffusion at {place(part.bbox())} lies more than "
                        f"{REACH_UM:.1f} um from every contacted p+ substrate tie")
    for well in nwell.each():
        inside = db.Region(well)
        well_ties = (n_plus & inside).interacting(contacts)
        for part in far_parts(p_plus & inside, well_ties, dbu).each():
            problems.append(f"LU.a: p+ diffusion at {place(part.bbox())} lies more than "
                            f"{REACH_UM:.1f} um from every contacted n+ tie in its NWell")
    return [f"{path}: {problem}" for problem in problems], []


def main(paths):
    return run("latchup", check_file, paths)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

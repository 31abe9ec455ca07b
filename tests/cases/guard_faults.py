"""Deliberate test bug, used only by signoff's faults check: damages a built GDS in place.

Usage: $PYTHON_EXE tests/cases/guard_faults.py guard_ring_removed|shield_removed|tie_row_removed [FILE.gds]
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from guard_cases import drop_ring, drop_shield, drop_tie_rows, open_cell, write  # noqa: E402

# relative, so that a fault's copy of the project is damaged and not the project
FAULTS = {
    "guard_ring_removed": (drop_ring, "build/gds/switch_max.gds"),
    "shield_removed": (drop_shield, "build/gds/inductor_max.gds"),
    "tie_row_removed": (drop_tie_rows, "build/gds/switch_ilpa.gds"),
}


def main(arguments):
    if not arguments or arguments[0] not in FAULTS or len(arguments) > 2:
        print(f"guard_faults: give one of {', '.join(FAULTS)}, and optionally a GDS", file=sys.stderr)
        return 2
    damage, path = FAULTS[arguments[0]]
    if len(arguments) == 2:
        path = arguments[1]
    layout, cell = open_cell(path)
    damage(layout, cell)
    write(layout, path)
    print(f"guard_faults: {arguments[0]} planted in {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

"""Writes damaged copies of built primitives for the guard-ring check.

Usage: $PYTHON_EXE tests/cases/guard_cases.py BUILD_GDS_DIR OUT_DIR
"""

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "rules"))
from guard import ACTIV, CONT, GATPOLY, METAL1, METAL1_TEXT, PSD  # noqa: E402


def open_cell(path):
    layout = db.Layout()
    layout.read(path)
    return layout, layout.top_cell()


def cut(layout, cell, layers, area):
    for layer in layers:
        index = layout.find_layer(*layer)
        if index is None:
            continue
        shapes = cell.shapes(index)
        kept = db.Region(shapes) - (area if isinstance(area, db.Region) else db.Region(area))
        shapes.clear()
        shapes.insert(kept)


def drop(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is not None:
        cell.shapes(index).clear()


def main(source, out):
    os.makedirs(out, exist_ok=True)
    ring = os.path.join(source, "guard_ptap_min.gds")
    ring_large = os.path.join(source, "guard_ptap_max.gds")
    switch = os.path.join(source, "switch_min.gds")

    # gap across the top side
    layout, cell = open_cell(ring)
    box = cell.bbox()
    middle = (box.left + box.right) // 2
    cut(layout, cell, [ACTIV, CONT, PSD, METAL1],
        db.Box(middle - 100, box.center().y, middle + 100, box.top + 1000))
    layout.write(os.path.join(out, "gap.gds"))

    # n+ ring in the substrate
    layout, cell = open_cell(ring)
    drop(layout, cell, PSD)
    layout.write(os.path.join(out, "wrong_implant.gds"))

    # no label
    layout, cell = open_cell(ring)
    drop(layout, cell, METAL1_TEXT)
    layout.write(os.path.join(out, "no_label.gds"))

    # left side without contacts
    layout, cell = open_cell(ring_large)
    box = cell.bbox()
    cut(layout, cell, [CONT], db.Box(box.left - 1000, box.bottom + 20000,
                                     box.left + 10000, box.top - 20000))
    layout.write(os.path.join(out, "no_contacts.gds"))

    # switch with its ring taken away
    layout, cell = open_cell(switch)
    activ = db.Region(cell.shapes(layout.find_layer(*ACTIV)))
    poly = db.Region(cell.shapes(layout.find_layer(*GATPOLY)))
    taps = activ.not_interacting(poly)
    cut(layout, cell, [ACTIV, CONT, METAL1], taps)
    layout.write(os.path.join(out, "no_ring.gds"))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1], sys.argv[2]))

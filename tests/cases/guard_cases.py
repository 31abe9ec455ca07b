"""Writes damaged copies of built primitives for the guard-ring check.

Usage: $PYTHON_EXE tests/cases/guard_cases.py BUILD_GDS_DIR OUT_DIR
"""

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "rules"))
from guard import (ACTIV, CONT, GATPOLY, IND, METAL1, METAL1_TEXT, NWELL, PSD,  # noqa: E402
                   TEXT, region)


def open_cell(path):
    layout = db.Layout()
    layout.read(path)
    return layout, layout.top_cell()


# A cut can merge a ring and its shield strips into one polygon of many
# thousand points, which GDS record lengths can't hold, so long polygons
# are split on writing.
def write(layout, path):
    options = db.SaveLayoutOptions()
    options.gds2_max_vertex_count = 4000
    layout.write(path, options)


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


def drop_ring(layout, cell):
    """Removes the tap ring of a MOS cell: its Activ, contacts, pSD and Metal1."""
    activ = region(layout, cell, ACTIV)
    taps = activ.not_interacting(region(layout, cell, GATPOLY))
    if taps.is_empty():
        raise ValueError("no tap ring found")
    psd = region(layout, cell, PSD).interacting(taps)
    metal1 = region(layout, cell, METAL1).interacting(taps)
    cut(layout, cell, [ACTIV, CONT], taps)
    cut(layout, cell, [PSD], psd)
    cut(layout, cell, [METAL1], metal1)


def tie_rows(layout, cell):
    """The bands of a MOS cell's tap that run across the inside of its ring."""
    taps = region(layout, cell, ACTIV).not_interacting(region(layout, cell, GATPOLY))
    rows = db.Region()
    for polygon in taps.each():
        if polygon.holes() < 2:
            continue
        hull = db.Region(db.Polygon(list(polygon.each_point_hull())))
        inner = db.Region()
        for index in range(polygon.holes()):
            inner += db.Region(db.Polygon(list(polygon.each_point_hole(index))))
        inside = db.Region(inner.bbox())
        rows += (hull & inside) - inner
    if rows.is_empty():
        raise ValueError("no tie row found")
    return rows


def drop_tie_rows(layout, cell):
    """Removes the tie rows inside a MOS cell's ring: their Activ, contacts, pSD and Metal1."""
    for row in tie_rows(layout, cell).each():
        box = row.bbox()
        cut(layout, cell, [ACTIV, CONT, PSD, METAL1],
            db.Box(box.left, box.bottom - 100, box.right, box.top + 100))


def shield_area(layout, cell):
    """The inside of the tap ring around the IND marker, where the shield lies."""
    marker = region(layout, cell, IND)
    activ = region(layout, cell, ACTIV)
    inside = db.Region()
    for polygon in activ.each():
        if polygon.holes() == 1:
            hole = db.Region(db.Polygon(list(polygon.each_point_hole(0))))
            if not (marker - hole).is_empty():
                continue
            inside += hole
    if marker.is_empty() or inside.is_empty():
        raise ValueError("no tap ring around an IND marker")
    return marker, inside


def drop_shield(layout, cell):
    """Removes every shield strip: the Metal1 inside the ring."""
    _, inside = shield_area(layout, cell)
    cut(layout, cell, [METAL1], inside)


def strips(layout, cell):
    """The shield strips inside the marker, in order along each side."""
    marker, _ = shield_area(layout, cell)
    pieces = list((region(layout, cell, METAL1) & marker).each())
    return sorted(pieces, key=lambda piece: (piece.bbox().bottom, piece.bbox().left))


def texts_on(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return []
    return [shape for shape in cell.shapes(index).each() if shape.is_text()]


def main(source, out):
    os.makedirs(out, exist_ok=True)
    ring = os.path.join(source, "guard_ptap_min.gds")
    ring_large = os.path.join(source, "guard_ptap_max.gds")
    well_ring = os.path.join(source, "guard_ntap_min.gds")
    switch = os.path.join(source, "switch_min.gds")
    inductor = os.path.join(source, "inductor_max.gds")

    # gap across the top side, p+ and n+
    for name, path in (("gap", ring), ("ntap_gap", well_ring)):
        layout, cell = open_cell(path)
        box = region(layout, cell, ACTIV).bbox()
        middle = (box.left + box.right) // 2
        cut(layout, cell, [ACTIV, CONT, PSD, METAL1],
            db.Box(middle - 100, box.center().y, middle + 100, box.top + 1000))
        write(layout, os.path.join(out, f"{name}.gds"))

    # n+ ring in the substrate, either way round
    layout, cell = open_cell(ring)
    drop(layout, cell, PSD)
    write(layout, os.path.join(out, "wrong_implant.gds"))
    layout, cell = open_cell(well_ring)
    drop(layout, cell, NWELL)
    write(layout, os.path.join(out, "ntap_no_well.gds"))

    # no label
    layout, cell = open_cell(ring)
    drop(layout, cell, METAL1_TEXT)
    write(layout, os.path.join(out, "no_label.gds"))

    # left side without contacts
    layout, cell = open_cell(ring_large)
    box = cell.bbox()
    cut(layout, cell, [CONT], db.Box(box.left - 1000, box.bottom + 20000,
                                     box.left + 10000, box.top - 20000))
    write(layout, os.path.join(out, "no_contacts.gds"))

    # switch with its ring taken away
    layout, cell = open_cell(switch)
    drop_ring(layout, cell)
    write(layout, os.path.join(out, "no_ring.gds"))

    # switch whose ring is cut below the fingers, so that only the loop
    # above its tie row stays closed
    layout, cell = open_cell(switch)
    activ = region(layout, cell, ACTIV)
    quarter = (3 * activ.bbox().left + activ.bbox().right) // 4
    cut(layout, cell, [ACTIV, CONT, PSD, METAL1],
        db.Box(quarter - 100, activ.bbox().bottom - 1000, quarter + 100, activ.bbox().bottom + 1000))
    write(layout, os.path.join(out, "ring_cut_below.gds"))

    # shield gone, half gone, two strips gone
    layout, cell = open_cell(inductor)
    drop_shield(layout, cell)
    write(layout, os.path.join(out, "shield_removed.gds"))
    layout, cell = open_cell(inductor)
    cut(layout, cell, [METAL1], db.Region(strips(layout, cell)[::2]))
    write(layout, os.path.join(out, "shield_half.gds"))
    layout, cell = open_cell(inductor)
    pieces = strips(layout, cell)
    cut(layout, cell, [METAL1], db.Region([pieces[0], pieces[len(pieces) // 2]]))
    write(layout, os.path.join(out, "shield_two_strips_lost.gds"))

    # the slots filled: one Metal1 plate under the spiral, still on the ring
    layout, cell = open_cell(inductor)
    marker, inside = shield_area(layout, cell)
    cell.shapes(layout.find_layer(*METAL1)).insert(marker)
    write(layout, os.path.join(out, "shield_solid.gds"))

    # shield cut off the ring along the marker's edge
    layout, cell = open_cell(inductor)
    marker, inside = shield_area(layout, cell)
    cut(layout, cell, [METAL1], inside - marker)
    write(layout, os.path.join(out, "shield_off_ring.gds"))

    # inductor labels that leave the shield undecided
    layout, cell = open_cell(inductor)
    for shape in texts_on(layout, cell, TEXT):
        if shape.text.string.strip() == "inductor2":
            shape.delete()
    write(layout, os.path.join(out, "no_inductor_label.gds"))
    layout, cell = open_cell(inductor)
    for shape in texts_on(layout, cell, TEXT):
        words = shape.text_string.split()
        if any(word.startswith("shield=") for word in words):
            shape.text_string = " ".join(word for word in words if not word.startswith("shield="))
    write(layout, os.path.join(out, "no_shield_word.gds"))

    # a cell with no shapes
    layout = db.Layout()
    layout.create_cell("empty")
    write(layout, os.path.join(out, "empty.gds"))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1], sys.argv[2]))

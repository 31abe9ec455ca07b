"""Guard-ring check on a GDS: every tap ring closed, and every MOS inside one.

Usage: $PYTHON_EXE rules/guard.py FILE.gds [FILE.gds ...]
Exit 0 when every file passes, 1 when a rule fails, 2 when a file can't be read.
"""

import sys

import klayout.db as db

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL1_TEXT = (8, 25)

# every point of a ring lies within this distance (nm) of a contact
CONTACT_REACH = 1000


class Unreadable(Exception):
    pass


def load(path):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise Unreadable(f"{path}: can't read: {error}".strip())
    tops = layout.top_cells()
    if len(tops) != 1:
        raise Unreadable(f"{path}: {len(tops)} top cells, expected one")
    return layout, tops[0]


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    result = db.Region(cell.begin_shapes_rec(index))
    result.merge()
    return result


def labels(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return []
    found = []
    iterator = cell.begin_shapes_rec(index)
    while not iterator.at_end():
        shape = iterator.shape()
        if shape.is_text():
            found.append(shape.text.transformed(iterator.trans()))
        iterator.next()
    return found


def point_region(text):
    return db.Region(db.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1))


def check_rings(taps, metal1, contacts, texts, kind):
    """Each tap polygon must be a closed, covered, contacted and labelled ring."""
    problems = []
    rings = []
    for polygon in taps.each():
        box = polygon.bbox()
        where = f"{kind} tap at ({box.left / 1000:.2f}, {box.bottom / 1000:.2f})"
        if polygon.holes() != 1:
            problems.append(f"{where} is not a closed ring ({polygon.holes()} holes)")
            continue
        ring = db.Region(polygon)
        if not (ring - metal1).is_empty():
            problems.append(f"{where} is not covered by Metal1")
        reach = contacts.sized(CONTACT_REACH)
        if not (ring - reach).is_empty():
            problems.append(f"{where} has a stretch with no contact within "
                            f"{CONTACT_REACH / 1000:.1f} um")
        if not any(not ring.interacting(spot).is_empty()
                   and not metal1.interacting(spot).is_empty()
                   for spot in (point_region(text) for text in texts)):
            problems.append(f"{where} has no Metal1 label")
        inside = db.Region(db.Polygon(list(polygon.each_point_hull())))
        rings.append((inside, kind))
    return problems, rings


def check_file(path):
    layout, cell = load(path)
    activ = region(layout, cell, ACTIV)
    poly = region(layout, cell, GATPOLY)
    contacts = region(layout, cell, CONT)
    psd = region(layout, cell, PSD)
    nwell = region(layout, cell, NWELL)
    metal1 = region(layout, cell, METAL1)
    texts = labels(layout, cell, METAL1_TEXT)

    if activ.is_empty():
        return [f"{path}: no Activ at all"]

    device_activ = activ.interacting(poly)
    taps = activ - device_activ
    ptaps = (taps & psd) - nwell
    ntaps = (taps - psd) & nwell
    stray = taps - ptaps - ntaps
    problems = []
    if not stray.is_empty():
        box = stray.bbox()
        problems.append(f"tap diffusion at ({box.left / 1000:.2f}, {box.bottom / 1000:.2f}) "
                        "is of the wrong implant for its well")

    found, rings = check_rings(ptaps, metal1, contacts, texts, "p+")
    problems += found
    found, more = check_rings(ntaps, metal1, contacts, texts, "n+")
    problems += found
    rings += more

    # an n gate needs a p+ ring, a p gate in NWell an n+ ring
    gates = activ & poly
    for gate in gates.each():
        gate_region = db.Region(gate)
        is_p = not (gate_region & nwell).is_empty()
        wanted = "n+" if is_p else "p+"
        box = gate.bbox()
        if not any(kind == wanted and (gate_region - inside).is_empty()
                   for inside, kind in rings):
            problems.append(f"{'p' if is_p else 'n'} MOS gate at ({box.left / 1000:.2f}, "
                            f"{box.bottom / 1000:.2f}) is not inside a closed {wanted} ring")
    return [f"{path}: {problem}" for problem in problems]


def main(paths):
    if not paths:
        print("guard: no GDS given", file=sys.stderr)
        return 2
    status = 0
    for path in paths:
        try:
            problems = check_file(path)
        except Unreadable as error:
            print(f"guard: FAIL {error}")
            return 2
        if problems:
            status = 1
            for problem in problems:
                print(f"guard: FAIL {problem}")
        else:
            print(f"guard: pass {path}")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

"""Guard-ring and inductor-shield check on GDS files.

Usage: $PYTHON_EXE rules/guard.py FILE.gds [FILE.gds ...]
Exit 0 when every file passes, 1 when a rule fails, 2 when a file can't be read.
"""

import re
import sys

import klayout.db as db

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_TEXT = (8, 25)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
TEXT = (63, 0)
TOPMETAL2 = (134, 0)

# every point of a ring lies within this distance (nm) of a contact
CONTACT_REACH = 1000

# Share of the spiral's octagonal hull that the shield's Metal1 must cover.
# As drawn now, inductor_max covers 65.7 % (about 0.1 % a strip), and
# inductor_min built with shield=1 covers 54.0 % (1.1 % a strip). With half
# of its strips gone inductor_max keeps 32.9 %.
SHIELD_COVER = 0.50

# A shield piece wider than this in every direction carries eddy currents;
# the drawn strips are 1 um wide.
SHIELD_PIECE = 4000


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


def place(box):
    return f"({box.left / 1000:.2f}, {box.bottom / 1000:.2f})"


def check_rings(taps, metal1, contacts, texts, kind):
    """Each tap polygon must be a closed, covered, contacted and labelled ring.

    A ring with tie rows across it has more than one hole; it counts as
    closed, and its outer edge bounds what it guards.
    Returns the problems and, for each closed ring, (inside, kind, ring, clean).
    """
    problems = []
    rings = []
    reach = contacts.sized(CONTACT_REACH)
    for polygon in taps.each():
        where = f"{kind} tap at {place(polygon.bbox())}"
        if polygon.holes() == 0:
            problems.append(f"{where} is not a closed ring (no hole)")
            continue
        found = []
        ring = db.Region(polygon)
        if not (ring - metal1).is_empty():
            found.append(f"{where} is not covered by Metal1")
        if not (ring - reach).is_empty():
            found.append(f"{where} has a stretch with no contact within "
                         f"{CONTACT_REACH / 1000:.1f} um")
        if not any(not ring.interacting(spot).is_empty()
                   and not metal1.interacting(spot).is_empty()
                   for spot in (point_region(text) for text in texts)):
            found.append(f"{where} has no Metal1 label")
        problems += found
        inside = db.Region(db.Polygon(list(polygon.each_point_hull())))
        rings.append((inside, kind, ring, not found))
    return problems, rings


def octagon(spiral):
    """The octagonal hull of a spiral whose leads leave at the bottom.

    The leads would pull the lower edges down to the marker, so the lower
    half is the upper half mirrored, which holds for a regular octagon with
    flats at the top and bottom.
    """
    points = [point for polygon in spiral.each() for point in polygon.each_point_hull()]
    left = min(point.x for point in points)
    right = max(point.x for point in points)
    top = max(point.y for point in points)
    rising = max(point.x + point.y for point in points)
    falling = max(point.y - point.x for point in points)
    center_x2 = left + right
    center_y2 = 2 * top - (right - left)
    bottom = center_y2 - top
    rising_low = center_x2 + center_y2 - rising
    falling_low = center_y2 - center_x2 - falling

    def corner(sum_, difference):
        return db.Point((sum_ - difference) // 2, (sum_ + difference) // 2)

    diamond = db.Polygon([corner(rising, falling), corner(rising, falling_low),
                          corner(rising_low, falling_low), corner(rising_low, falling)])
    return db.Region(db.Box(left, bottom, right, top)) & db.Region(diamond)


def check_inductors(markers, texts, spiral_metal, metal1, rings):
    """An inductor labelled shield=1 must keep a Metal1 shield joined to a clean p+ ring.

    Returns the problems and a note of the cover of each shield that passes.
    """
    problems = []
    notes = []
    ring_metal = db.Region()
    for _, kind, ring, clean in rings:
        if kind == "p+" and clean:
            ring_metal += metal1.interacting(ring)
    for marker in markers.each():
        where = f"inductor at {place(marker.bbox())}"
        inside = db.Region(marker)
        words = [text.string for text in texts if not inside.interacting(point_region(text)).is_empty()]
        if "inductor2" not in [word.strip() for word in words]:
            problems.append(f"{where} has no 'inductor2' label inside its IND marker, "
                            "so the shield can't be checked")
            continue
        shields = [match.group(1) for word in words for match in re.finditer(r"\bshield=(\S*)", word)]
        if len(shields) != 1 or shields[0] not in ("0", "1"):
            problems.append(f"{where} has no single shield=0 or shield=1 in its labels "
                            f"({', '.join(words)}), so the shield can't be checked")
            continue
        if shields[0] == "0":
            continue

        spiral = spiral_metal & inside
        if spiral.is_empty():
            problems.append(f"{where} has no TopMetal2 inside its IND marker")
            continue
        hull = octagon(spiral)
        cover = (metal1 & hull).area() / hull.area()
        joined = (ring_metal & hull).area() / hull.area()
        if cover < SHIELD_COVER:
            problems.append(f"{where} was drawn with a shield and has lost it (Metal1 covers "
                            f"{cover:.1%} of the spiral's hull, at least {SHIELD_COVER:.0%} needed)")
        elif joined < SHIELD_COVER:
            problems.append(f"{where} has a shield that is not joined by Metal1 to a closed p+ "
                            f"ring (joined Metal1 covers {joined:.1%} of the spiral's hull, at least "
                            f"{SHIELD_COVER:.0%} needed)")
        else:
            plate = (metal1 & hull).sized(-SHIELD_PIECE // 2)
            if not plate.is_empty():
                problems.append(f"{where} has a shield with no slots at {place(plate.bbox())}: "
                                f"its Metal1 is wider than {SHIELD_PIECE / 1000:.1f} um there")
            else:
                notes.append(f"{where}: shield covers {cover:.1%} of the spiral's hull")
    return problems, notes


def check_file(path):
    layout, cell = load(path)
    if cell.bbox().empty():
        return [f"{path}: cell {cell.name} holds no shapes"], []
    activ = region(layout, cell, ACTIV)
    poly = region(layout, cell, GATPOLY)
    contacts = region(layout, cell, CONT)
    psd = region(layout, cell, PSD)
    nwell = region(layout, cell, NWELL)
    metal1 = region(layout, cell, METAL1)
    texts = labels(layout, cell, METAL1_TEXT)

    device_activ = activ.interacting(poly)
    taps = activ - device_activ
    ptaps = (taps & psd) - nwell
    ntaps = (taps - psd) & nwell
    stray = taps - ptaps - ntaps
    problems = []
    if not stray.is_empty():
        problems.append(f"tap diffusion at {place(stray.bbox())} is of the wrong implant for its well")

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
        if not any(kind == wanted and (gate_region - inside).is_empty()
                   for inside, kind, _, _ in rings):
            problems.append(f"{'p' if is_p else 'n'} MOS gate at {place(gate.bbox())} "
                            f"is not inside a closed {wanted} ring")

    found, notes = check_inductors(region(layout, cell, IND), labels(layout, cell, TEXT),
                                   region(layout, cell, TOPMETAL2), metal1, rings)
    problems += found
    return [f"{path}: {problem}" for problem in problems], [f"{path}: {note}" for note in notes]


def run(name, check, paths):
    """Runs check on each file, prints its problems or a pass, and returns the exit status."""
    if not paths:
        print(f"{name}: no GDS given", file=sys.stderr)
        return 2
    status = 0
    for path in paths:
        try:
            problems, notes = check(path)
        except Unreadable as error:
            print(f"{name}: FAIL {error}")
            status = 2
            continue
        except Exception as error:
            print(f"{name}: FAIL {path}: the check crashed: {type(error).__name__}: {error}")
            status = 2
            continue
        if problems:
            status = max(status, 1)
            for problem in problems:
                print(f"{name}: FAIL {problem}")
        else:
            for note in notes:
                print(f"{name}: note {note}")
            print(f"{name}: pass {path}")
    return status


def main(paths):
    return run("guard", check_file, paths)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

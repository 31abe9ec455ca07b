"""Adds the boxes and texts of a NAME.extra file to NAME.gds, in place.

Usage: python scripts/gds_extra.py NAME.gds NAME.extra
Lines: 'box LAYER DATATYPE X0 Y0 X1 Y1' or 'text LAYER DATATYPE X Y TEXT', in nm.
"""

import sys

import klayout.db as db


def main(gds, extra):
    layout = db.Layout()
    layout.read(gds)
    tops = layout.top_cells()
    if len(tops) != 1:
        print(f"gds_extra: {gds}: {len(tops)} top cells, expected one", file=sys.stderr)
        return 1
    cell = tops[0]
    scale = 0.001 / layout.dbu
    with open(extra) as source:
        for number, line in enumerate(source, 1):
            words = line.split()
            if not words:
                continue
            try:
                kind, layer, datatype = words[0], int(words[1]), int(words[2])
                index = layout.layer(layer, datatype)
                if kind == "box" and len(words) == 7:
                    x0, y0, x1, y1 = (round(int(word) * scale) for word in words[3:7])
                    cell.shapes(index).insert(db.Box(x0, y0, x1, y1))
                elif kind == "text" and len(words) >= 6:
                    x, y = (round(int(word) * scale) for word in words[3:5])
                    text = line.split(None, 5)[5].rstrip("\n")
                    cell.shapes(index).insert(db.Text(text, db.Trans(x, y)))
                else:
                    raise ValueError(kind)
            except (ValueError, IndexError):
                print(f"gds_extra: {extra}:{number}: can't read '{line.rstrip()}'", file=sys.stderr)
                return 1
    layout.write(gds)
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print(__doc__, file=sys.stderr)
        sys.exit(2)
    sys.exit(main(sys.argv[1], sys.argv[2]))

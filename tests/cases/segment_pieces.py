# ----------------------------------------------------------------------
# segment_pieces.py  metal and contacts on each diode segment
# ----------------------------------------------------------------------

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "tools"))
from gds_layers import LayoutError, read_layout  # noqa: E402

ACTIV  = (1, 0)
CONT   = (6, 0)
DIODE  = (99, 31)
METALS = [("Metal1", (8, 0)), ("Metal2", (10, 0)), ("Metal3", (30, 0)),
          ("Metal4", (50, 0)), ("Metal5", (67, 0))]


def region(layout, top, key):
    index = layout.find_layer(*key)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


# ----------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------

# Prints one line per island (metal 1 when Metal1 covers part of it,
# contacts inside it, contacts of it not under Metal1), then one line per
# metal with the pieces over islands and the most islands under one piece.
def measure(path):
    layout, top = read_layout(path)
    islands = region(layout, top, ACTIV).merged().overlapping(region(layout, top, DIODE).merged())
    if islands.is_empty():
        raise LayoutError(f"{path}: no Activ island under Recog.diode (99/31)")

    contacts = region(layout, top, CONT)
    metal1 = region(layout, top, METALS[0][1]).merged()
    lines = [f"islands {islands.count()}"]
    ordered = sorted(islands.each(), key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom))
    for number, island in enumerate(ordered, 1):
        inside = contacts.inside(db.Region(island))
        covered = not metal1.overlapping(db.Region(island)).is_empty()
        bare = (inside - metal1).count()
        box = island.bbox()
        lines.append(f"island {number} {box.left * layout.dbu:.3f} {box.bottom * layout.dbu:.3f} "
                     f"metal {int(covered)} contacts {inside.count()} bare {bare}")

    for name, key in METALS:
        pieces = region(layout, top, key).merged().overlapping(islands)
        most = max((islands.overlapping(db.Region(piece)).count() for piece in pieces.each()),
                   default=0)
        lines.append(f"{name} pieces {pieces.count()} most {most}")
    return lines


def main():
    if len(sys.argv) != 2:
        print("usage: segment_pieces.py GDS", file=sys.stderr)
        return 2
    try:
        lines = measure(sys.argv[1])
    except LayoutError as error:
        print(f"segment_pieces: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())

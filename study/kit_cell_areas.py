# ----------------------------------------------------------------------
# kit_cell_areas.py  width and height of cells in a GDS
# ----------------------------------------------------------------------

import argparse
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tools"))
from gds_layers import TableError, default_table_file, read_table  # noqa: E402

BOUNDARY = "prBoundary.boundary"


class AreaError(Exception):
    pass


def boundary_layer(table_path):
    try:
        table = read_table(table_path)
    except TableError as error:
        raise AreaError(str(error))
    for key, name in table.items():
        if name == BOUNDARY:
            return key
    raise AreaError(f"{table_path}: no layer {BOUNDARY}")


def cell_sizes(path, names, boundary):
    if not os.path.isfile(path):
        raise AreaError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        text = str(error).strip()
        raise AreaError(f"{path}: cannot read: {text.splitlines()[0] if text else type(error).__name__}")

    index = layout.find_layer(*boundary)
    rows = []
    for name in names:
        cell = layout.cell(name)
        if cell is None:
            raise AreaError(f"{path}: no cell {name}")

        # The drawn boundary where the cell has one, else every shape
        box = cell.dbbox_per_layer(index) if index is not None else db.DBox()
        frame = "boundary"
        if box.empty():
            box = cell.dbbox()
            frame = "extent"
        if box.empty() or box.width() <= 0 or box.height() <= 0:
            raise AreaError(f"{path}: cell {name} holds no shape")
        rows.append(f"{name} {box.width():.4f} {box.height():.4f} {frame}")
    return rows


def main():
    parser = argparse.ArgumentParser(
        prog="kit_cell_areas.py",
        description="Print CELL WIDTH_UM HEIGHT_UM FRAME for each named cell: the box of its "
                    "prBoundary (FRAME boundary) or, where it has none, of every shape (FRAME extent).")
    parser.add_argument("--lyp", default=default_table_file(),
                        help="layer table (default: the kit's sg13g2.lyp under $PDK_ROOT)")
    parser.add_argument("gds", metavar="GDS")
    parser.add_argument("cells", metavar="CELL", nargs="+")
    options = parser.parse_args()
    try:
        rows = cell_sizes(options.gds, options.cells, boundary_layer(options.lyp))
    except AreaError as error:
        print(f"kit_cell_areas: {error}", file=sys.stderr)
        return 1
    print("\n".join(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())

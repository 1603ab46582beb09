# ----------------------------------------------------------------------
# layers_cells.py  write the GDS cells for the layers tests
# ----------------------------------------------------------------------

import os
import sys

import klayout.db as db

ACTIV  = (1, 0)
METAL1 = (8, 0)
PSD    = (14, 0)
NWELL  = (31, 0)
NBULAY = (32, 0)
UNLISTED = (250, 7)
BOUNDARY = (189, 4)
METAL1_TEXT = (8, 25)

# Boxes in nm on a 1 nm database unit, so 5 nm is one grid step.
STRIPE = (0, 0, 10000, 4000)

CELLS = {
    # equal Activ, the second drawn as two overlapping boxes
    "equal_a": {ACTIV: [STRIPE], PSD: [STRIPE], METAL1: [(0, 0, 10000, 4000)]},
    "equal_d": {ACTIV: [(0, 0, 6000, 4000), (4000, 0, 10000, 4000)], PSD: [STRIPE],
                METAL1: [(0, 0, 10000, 2000)]},

    # one 5 nm step wider, then one 5 nm step to the right
    "step_base":  {ACTIV: [STRIPE]},
    "step_wide":  {ACTIV: [(0, 0, 10005, 4000)]},
    "step_moved": {ACTIV: [(5, 0, 10005, 4000)]},

    # 2 um2 of Activ, 2 x 1 um and 1 x 2 um
    "shape_wide": {ACTIV: [(0, 0, 2000, 1000)]},
    "shape_tall": {ACTIV: [(0, 0, 1000, 2000)]},

    # 1e-6 um2 more, then 2e-6 um2 more
    "edge_base":  {ACTIV: [STRIPE]},
    "edge_limit": {ACTIV: [STRIPE, (20000, 0, 20001, 1)]},
    "edge_past":  {ACTIV: [STRIPE, (20000, 0, 20002, 1)]},

    # pSD in one cell only
    "only_a": {ACTIV: [STRIPE], PSD: [STRIPE]},
    "only_d": {ACTIV: [STRIPE]},

    "nbulay":   {ACTIV: [STRIPE], NWELL: [(-1000, -1000, 11000, 5000)],
                 NBULAY: [(-1000, -1000, 11000, 5000)]},
    "unlisted": {ACTIV: [STRIPE], UNLISTED: [STRIPE]},

    # Activ on the boundary, then 5 nm past each edge in turn
    "inside_edge":   {BOUNDARY: [STRIPE], ACTIV: [STRIPE], PSD: [(1000, 1000, 2000, 2000)]},
    "inside_left":   {BOUNDARY: [STRIPE], ACTIV: [(-5, 0, 10000, 4000)]},
    "inside_bottom": {BOUNDARY: [STRIPE], ACTIV: [(0, -5, 10000, 4000)]},
    "inside_right":  {BOUNDARY: [STRIPE], ACTIV: [(0, 0, 10005, 4000)]},
    "inside_top":    {BOUNDARY: [STRIPE], ACTIV: [(0, 0, 10000, 4005)]},
    "inside_both":   {BOUNDARY: [STRIPE], ACTIV: [(-5, 0, 10000, 4000)],
                      PSD: [(0, 0, 10000, 4010)]},

    # no boundary, and a boundary of two boxes
    "inside_none": {ACTIV: [STRIPE]},
    "inside_two":  {BOUNDARY: [(0, 0, 5000, 4000), (5000, 0, 10000, 2000)], ACTIV: [(0, 0, 100, 100)]},
}

# A label 5 nm past the right edge
TEXTS = {
    "inside_text": ({BOUNDARY: [STRIPE], ACTIV: [STRIPE]}, METAL1_TEXT, "PAD", (10005, 2000)),
}

# STRIPE as two instances of a half cell
NESTED = {
    "nested_d": ({ACTIV: [(0, 0, 5000, 4000)]}, [(0, 0), (5000, 0)]),
}

# STRIPE on a 0.5 nm database unit
FINE = {
    "fine_grid": {ACTIV: [(0, 0, 20000, 8000)]},
}


def insert_boxes(layout, cell, layers):
    for (layer, datatype), boxes in layers.items():
        index = layout.layer(layer, datatype)
        for box in boxes:
            cell.shapes(index).insert(db.Box(*box))


def write_cell(folder, name, layers, dbu=0.001, child=None, text=None):
    layout = db.Layout()
    layout.dbu = dbu
    cell = layout.create_cell(name)
    insert_boxes(layout, cell, layers)

    if text is not None:
        key, string, x, y = text
        cell.shapes(layout.layer(*key)).insert(db.Text(string, db.Trans(x, y)))

    if child is not None:
        child_layers, offsets = child
        half = layout.create_cell(name + "_half")
        insert_boxes(layout, half, child_layers)
        for x, y in offsets:
            cell.insert(db.CellInstArray(half.cell_index(), db.Trans(x, y)))

    layout.write(os.path.join(folder, name + ".gds"))


def main():
    if len(sys.argv) != 2:
        print("usage: layers_cells.py FOLDER", file=sys.stderr)
        return 2
    folder = sys.argv[1]
    os.makedirs(folder, exist_ok=True)
    for name, layers in CELLS.items():
        write_cell(folder, name, layers)
    for name, child in NESTED.items():
        write_cell(folder, name, {}, child=child)
    for name, layers in FINE.items():
        write_cell(folder, name, layers, dbu=0.0005)
    for name, (layers, key, text, (x, y)) in TEXTS.items():
        write_cell(folder, name, layers, text=(key, text, x, y))
    return 0


if __name__ == "__main__":
    sys.exit(main())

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

# Boxes in nm on a 1 nm database unit, so 5 nm is one grid step.
STRIPE = (0, 0, 10000, 4000)

CELLS = {
    # equal Activ, the second drawn as two overlapping boxes
    "equal_a": {ACTIV: [STRIPE], PSD: [STRIPE], METAL1: [(0, 0, 10000, 4000)]},
    "equal_d": {ACTIV: [(0, 0, 6000, 4000), (4000, 0, 10000, 4000)], PSD: [STRIPE],
                METAL1: [(0, 0, 10000, 2000)]},

    # one 5 nm step wider
    "step_base": {ACTIV: [STRIPE]},
    "step_wide": {ACTIV: [(0, 0, 10005, 4000)]},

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
}


def write_cell(folder, name, layers):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for (layer, datatype), boxes in layers.items():
        index = layout.layer(layer, datatype)
        for box in boxes:
            cell.shapes(index).insert(db.Box(*box))
    layout.write(os.path.join(folder, name + ".gds"))


def main():
    if len(sys.argv) != 2:
        print("usage: layers_cells.py FOLDER", file=sys.stderr)
        return 2
    folder = sys.argv[1]
    os.makedirs(folder, exist_ok=True)
    for name, layers in CELLS.items():
        write_cell(folder, name, layers)
    return 0


if __name__ == "__main__":
    sys.exit(main())

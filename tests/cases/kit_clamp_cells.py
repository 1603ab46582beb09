# ----------------------------------------------------------------------
# kit_clamp_cells.py  write the GDS cells for the kit clamp tests
# ----------------------------------------------------------------------

import sys

import klayout.db as db

METAL1   = (8, 0)
ACTIV    = (1, 0)
BOUNDARY = (189, 4)

# Boxes in nm on a 1 nm database unit
CELLS = {
    # boundary inside the shapes, so the extent would be larger
    "sg13g2_Clamp_N43N43D4R": {BOUNDARY: [(0, 0, 10000, 5000)],
                               METAL1: [(-500, -500, 10500, 5500)]},
    # boundary around the shapes, so the extent would be smaller
    "sg13g2_RCClampInverter": {BOUNDARY: [(0, 0, 8000, 4000)],
                               ACTIV: [(1000, 1000, 3000, 2000)]},
    # no boundary: two shapes span 4 um by 3 um
    "sg13g2_RCClampResistor": {METAL1: [(0, 0, 1000, 3000)], ACTIV: [(3000, 0, 4000, 1000)]},
    "sg13g2_Empty": {},
}


def main():
    if len(sys.argv) < 2:
        print("usage: kit_clamp_cells.py OUT.gds [LEFT_OUT_CELL ...]", file=sys.stderr)
        return 2
    path, left_out = sys.argv[1], set(sys.argv[2:])
    layout = db.Layout()
    layout.dbu = 0.001
    for name, layers in CELLS.items():
        if name in left_out:
            continue
        cell = layout.create_cell(name)
        for (layer, datatype), boxes in layers.items():
            index = layout.layer(layer, datatype)
            for box in boxes:
                cell.shapes(index).insert(db.Box(*box))
    layout.write(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ----------------------------------------------------------------------
# beol_cells.py  write the GDS cells for the BEOL geometry tests
# ----------------------------------------------------------------------

import os
import sys

import klayout.db as db

METAL1 = (8, 0)
TEXT1  = (8, 25)
VIA1   = (19, 0)
METAL2 = (10, 0)
TEXT2  = (10, 25)

# A 1 x 10 um PAD stripe at the origin, in nm on a 1 nm database unit
PAD = ("PAD", (0, 0, 1000, 10000))


def right(space, length, name="VDD", width=1000):
    return (name, (1000 + space, 0, 1000 + space + width, length))


def left(space, length, name="VDD", width=1000):
    return (name, (-space - width, 0, -space, length))


# Metal1 boxes, each with its label at the centre
CELLS = {
    # the longer facing run nearer, then farther, on two VDD pieces
    "near_long": [PAD, right(300, 10000), left(500, 5000)],
    "left_near": [PAD, right(500, 10000), left(300, 10000)],
    "far_long":  [PAD, right(300, 5000), left(500, 10000)],
    "tie":       [PAD, right(300, 10000), left(500, 10000)],

    # 1 um apart, for a search distance of 1 um and one step more
    "limit": [PAD, right(1000, 10000)],

    # VSS beyond VDD, seen from PAD only across the VDD stripe
    "shield": [PAD, right(300, 10000), right(1600, 10000, "VSS")],

    "both":    [PAD, right(300, 10000), left(400, 10000, "VSS")],
    "apart":   [PAD, right(5000, 10000), left(400, 10000, "VSS")],
    "no_pad":  [right(300, 10000), left(400, 10000, "VSS")],
    "no_vss":  [PAD, right(300, 10000)],
    "short":   [PAD, ("VSS", (0, 0, 1000, 10000)), right(300, 10000)],

    # VDD off the PAD's top right corner by 0.3 um across and 0.4 um up
    "corner":  [PAD, ("VDD", (1300, 10400, 2300, 11400))],
}


def insert_box(layout, cell, layer, box, name=None, text=None):
    cell.shapes(layout.layer(*layer)).insert(db.Box(*box))
    if name is not None:
        x = (box[0] + box[2]) // 2
        y = (box[1] + box[3]) // 2
        cell.shapes(layout.layer(*text)).insert(db.Text(name, db.Trans(x, y)))


def write_cells(folder):
    for name, boxes in CELLS.items():
        layout = db.Layout()
        layout.dbu = 0.001
        cell = layout.create_cell(name)
        for net, box in boxes:
            insert_box(layout, cell, METAL1, box, net, TEXT1)
        layout.write(os.path.join(folder, name + ".gds"))

    # PAD labelled on Metal2 only, joined to its Metal1 stripe by a via
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("via_stack")
    insert_box(layout, cell, METAL1, PAD[1])
    insert_box(layout, cell, VIA1, (400, 4400, 600, 4600))
    insert_box(layout, cell, METAL2, (0, 0, 1000, 5000), "PAD", TEXT2)
    insert_box(layout, cell, METAL1, right(300, 10000)[1], "VDD", TEXT1)
    layout.write(os.path.join(folder, "via_stack.gds"))

    # two top cells in one file
    layout = db.Layout()
    layout.dbu = 0.001
    for name, boxes in (("first", CELLS["near_long"]), ("second", CELLS["far_long"])):
        cell = layout.create_cell(name)
        for net, box in boxes:
            insert_box(layout, cell, METAL1, box, net, TEXT1)
    layout.write(os.path.join(folder, "two_tops.gds"))


def main():
    if len(sys.argv) != 2:
        print("usage: beol_cells.py FOLDER", file=sys.stderr)
        return 2
    os.makedirs(sys.argv[1], exist_ok=True)
    write_cells(sys.argv[1])
    return 0


if __name__ == "__main__":
    sys.exit(main())

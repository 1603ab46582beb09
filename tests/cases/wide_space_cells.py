# ----------------------------------------------------------------------
# wide_space_cells.py  write the GDS cells for the wide-space tests
# ----------------------------------------------------------------------

import os
import sys

import klayout.db as db

METAL1 = (8, 0)
METAL2 = (10, 0)
METAL5 = (67, 0)


def pair(left_width, space, right_width, run=10000, shift=0):
    """Two vertical lines in nm: LEFT_WIDTH wide, SPACE apart, the right one RUN long and SHIFT up."""
    return [(0, 0, left_width, max(10000, shift + run)),
            (left_width + space, shift, left_width + space + right_width, shift + run)]


CELLS = {
    # Metal1: 0.22 um beside a 0.5 um line passes, 0.215 um fails
    "m1_at_limit": {METAL1: pair(500, 220, 200)},
    "m1_past_limit": {METAL1: pair(500, 215, 200)},

    # the wide line on the right (m1_past_limit has it on the left)
    "m1_wide_right": {METAL1: pair(200, 215, 500)},

    # both lines 0.30 um wide pass at 0.20 um, one 0.305 um wide fails
    "m1_width_at_limit": {METAL1: pair(300, 200, 300)},
    "m1_width_past_limit": {METAL1: pair(305, 200, 300)},

    # a run of 1.0 um passes, 1.005 um fails
    "m1_run_at_limit": {METAL1: pair(500, 200, 200, run=1000, shift=4000)},
    "m1_run_past_limit": {METAL1: pair(500, 200, 200, run=1005, shift=4000)},

    # Metal2 and Metal5 use the Metal2 to Metal5 rule, 0.24 um beside lines over 0.39 um
    "m2_at_limit": {METAL2: pair(500, 240, 200)},
    "m2_past_limit": {METAL2: pair(500, 235, 200)},
    "m2_width_at_limit": {METAL2: pair(390, 220, 390)},
    "m5_past_limit": {METAL5: pair(500, 235, 200)},

    # the rule for lines over 10 um: 0.6 um passes, 0.595 um fails
    "m1_huge_at_limit": {METAL1: pair(12000, 600, 200, run=12000)},
    "m1_huge_past_limit": {METAL1: pair(12000, 595, 200, run=12000)},

    # three narrow lines 0.2 um from one wide line, two on its left side
    # and one on its right: three violations
    "m1_three": {METAL1: [(0, 0, 200, 10000), (0, 11000, 200, 21000),
                          (400, 0, 1400, 21000), (1600, 5000, 1800, 15000)]},

    # a notch 0.2 um wide in one wide shape is a violation as well
    "m1_notch": {METAL1: [(0, 0, 3000, 1000), (0, 1000, 1000, 6000), (1200, 1000, 3000, 6000)]},
}


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: wide_space_cells.py FOLDER")
    folder = sys.argv[1]
    os.makedirs(folder, exist_ok=True)
    for name, shapes in CELLS.items():
        layout = db.Layout()
        layout.dbu = 0.001
        cell = layout.create_cell(name)
        for (number, datatype), boxes in shapes.items():
            layer = layout.layer(number, datatype)
            for box in boxes:
                cell.shapes(layer).insert(db.Box(*box))
        layout.write(os.path.join(folder, name + ".gds"))

    # two top cells, and a file that is no GDS
    layout = db.Layout()
    layout.create_cell("first")
    layout.create_cell("second")
    layout.write(os.path.join(folder, "two_tops.gds"))
    with open(os.path.join(folder, "garbled.gds"), "w") as stream:
        stream.write("no GDS here\n")


if __name__ == "__main__":
    main()

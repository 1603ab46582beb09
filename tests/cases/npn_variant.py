# ----------------------------------------------------------------------
# npn_variant.py  copy a built cell with its npn13G2 devices altered
# ----------------------------------------------------------------------

import sys

import klayout.db as db

USAGE = """usage: npn_variant.py IN.gds OUT.gds STEP ...
steps, applied in order:
  move INSTANCE LAYER/DATATYPE INDEX DX_NM DY_NM
  replace INSTANCE DEVICE.gds
  rename INSTANCE CELL
  magnify INSTANCE FACTOR
  flatten INSTANCE
  add LAYER/DATATYPE X1 Y1 X2 Y2"""

NAME_PROPERTY = 61

# words each step takes after its name
STEPS = {"move": 5, "replace": 2, "rename": 2, "magnify": 2, "flatten": 1, "add": 5}


class VariantError(Exception):
    pass


def layer_key(spec):
    layer, datatype = spec.split("/")
    return int(layer), int(datatype)


def instance(top, name):
    found = [item for item in top.each_inst() if item.property(NAME_PROPERTY) == name]
    if len(found) != 1:
        raise VariantError(f"{len(found)} instances named {name} in {top.name}")
    return found[0]


# The instance gets a copy of its cell, so a change leaves its partners
# alone. The copy is named CELL$N, as KLayout names copies.
def own_cell(layout, top, name):
    placed = instance(top, name)
    cell = layout.cell(placed.cell_index)
    if sum(1 for item in top.each_inst() if item.cell_index == cell.cell_index()) == 1:
        return placed, cell
    copy = cell.dup()
    placed.cell_index = copy.cell_index()
    return instance(top, name), copy


# ----------------------------------------------------------------------
# Steps
# ----------------------------------------------------------------------

# INDEX counts the shapes of the layer from 1, left to right and then
# bottom to top in the device frame. Texts are not counted.
def move(layout, top, name, spec, index, dx, dy):
    _, cell = own_cell(layout, top, name)
    layer = layout.find_layer(*layer_key(spec))
    shapes = [] if layer is None else [shape for shape in cell.shapes(layer).each() if not shape.is_text()]
    shapes.sort(key=lambda shape: (shape.bbox().left, shape.bbox().bottom))
    number = int(index)
    if not 1 <= number <= len(shapes):
        raise VariantError(f"{cell.name} has {len(shapes)} shapes on {spec}, not {number}")
    step = db.Trans(int(round(float(dx) / 1000 / layout.dbu)), int(round(float(dy) / 1000 / layout.dbu)))
    shapes[number - 1].transform(step)


def replace(layout, top, name, path):
    _, cell = own_cell(layout, top, name)
    device = db.Layout()
    device.read(path)
    source = device.top_cells()[0]
    cell.clear()
    mapping = db.CellMapping()
    mapping.for_single_cell(layout, cell.cell_index(), device, source.cell_index())
    cell.copy_tree_shapes(source, mapping)


def rename(layout, top, name, cell_name):
    _, cell = own_cell(layout, top, name)
    cell.name = cell_name


def magnify(layout, top, name, factor):
    placed = instance(top, name)
    trans = placed.cplx_trans
    placed.cplx_trans = db.ICplxTrans(float(factor), trans.angle, trans.is_mirror(), trans.disp)


# A device cell left without a placement is deleted, so the copy keeps
# one top cell.
def flatten(layout, top, name):
    placed = instance(top, name)
    cell = layout.cell(placed.cell_index)
    placed.flatten()
    if cell.parent_cells() == 0:
        layout.delete_cell(cell.cell_index())


def add(layout, top, spec, x1, y1, x2, y2):
    box = db.DBox(float(x1), float(y1), float(x2), float(y2))
    top.shapes(layout.layer(*layer_key(spec))).insert(box)


# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------

def main(arguments):
    if len(arguments) < 3:
        print(USAGE, file=sys.stderr)
        return 2
    source, target, words = arguments[0], arguments[1], arguments[2:]

    layout = db.Layout()
    layout.read(source)
    top = layout.top_cells()[0]
    try:
        while words:
            step = words[0]
            if step not in STEPS or len(words) < STEPS[step] + 1:
                print(USAGE, file=sys.stderr)
                return 2
            values, words = words[1:STEPS[step] + 1], words[STEPS[step] + 1:]
            globals()[step](layout, top, *values)
    except VariantError as error:
        print(f"npn_variant.py: {error}", file=sys.stderr)
        return 1
    layout.write(target)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

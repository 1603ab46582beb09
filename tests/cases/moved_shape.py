# ----------------------------------------------------------------------
# moved_shape.py  copy a cell with one shape moved
# ----------------------------------------------------------------------

import sys

import klayout.db as db

SIDES = {"left": (-1, 0), "right": (1, 0), "bottom": (0, -1), "top": (0, 1)}
USAGE = ("usage: moved_shape.py [--grow] IN.gds OUT.gds LAYER/DATATYPE left|right|bottom|top "
         "STEP_NM [X_UM Y_UM]")


# The shape that holds the point X, Y, or else the shape of the layer
# nearest SIDE, moves STEP nm towards SIDE. With --grow only its edge on
# that side moves, and the shape becomes its bounding box. The cell keeps
# its name.
def main():
    arguments = sys.argv[1:]
    grow = arguments[:1] == ["--grow"]
    if grow:
        arguments = arguments[1:]
    if len(arguments) not in (5, 7) or arguments[3] not in SIDES:
        print(USAGE, file=sys.stderr)
        return 2
    source, target, spec, side, step = arguments[:5]
    layer, datatype = (int(part) for part in spec.split("/"))

    layout = db.Layout()
    layout.read(source)
    top = layout.top_cells()[0]
    top.flatten(True)
    index = layout.find_layer(layer, datatype)
    shapes = [] if index is None else [shape for shape in top.shapes(index).each()
                                       if not shape.is_text()]
    if not shapes:
        print(f"moved_shape.py: {source} has no shape on {spec}", file=sys.stderr)
        return 1

    if len(arguments) == 7:
        point = db.DPoint(float(arguments[5]), float(arguments[6])).to_itype(layout.dbu)
        shapes = [shape for shape in shapes if shape.polygon.inside(point)]
        if len(shapes) != 1:
            print(f"moved_shape.py: {len(shapes)} shapes on {spec} hold {arguments[5]}, "
                  f"{arguments[6]}", file=sys.stderr)
            return 1

    def reach(shape):
        box = shape.bbox()
        return {"left": -box.left, "right": box.right, "bottom": -box.bottom, "top": box.top}[side]

    shape = max(shapes, key=reach)
    dx, dy = SIDES[side]
    distance = int(round(float(step) / 1000 / layout.dbu))
    if grow:
        box = shape.bbox()
        box = db.Box(box.left + min(dx, 0) * distance, box.bottom + min(dy, 0) * distance,
                     box.right + max(dx, 0) * distance, box.top + max(dy, 0) * distance)
        top.shapes(index).insert(box)
        top.shapes(index).erase(shape)
    else:
        shape.transform(db.Trans(dx * distance, dy * distance))
    layout.write(target)
    return 0


if __name__ == "__main__":
    sys.exit(main())

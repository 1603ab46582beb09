# ----------------------------------------------------------------------
# gds_layers.py  merged area of every layer in a GDS
# ----------------------------------------------------------------------

import argparse
import os
import re
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db as db


class TableError(Exception):
    pass


class LayoutError(Exception):
    pass


def default_table_file():
    pdk_root = os.environ.get("PDK_ROOT") or "/opt/pdk"
    return os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")


# ----------------------------------------------------------------------
# Kit layer table
# ----------------------------------------------------------------------

def read_table(path):
    if not os.path.isfile(path):
        raise TableError(f"{path}: no such layer table")
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise TableError(f"{path}: cannot read: {error}")

    table = {}
    for entry in root.iter("properties"):
        source = (entry.findtext("source") or "").strip()
        name = (entry.findtext("name") or "").strip()
        if source == "" and name == "":
            continue

        # Only plain LAYER/DATATYPE sources are accepted, so a wildcard or
        # named source in a new kit release is reported instead of skipped.
        match = re.fullmatch(r"(\d+)/(\d+)(@\d+)?", source)
        if match is None:
            raise TableError(f"{path}: unsupported source \"{source}\" for \"{name}\"")
        if not re.fullmatch(r"\S+", name):
            raise TableError(f"{path}: layer {source} has no usable name \"{name}\"")
        key = (int(match.group(1)), int(match.group(2)))
        if key in table and table[key] != name:
            raise TableError(f"{path}: layer {source} is named both {table[key]} and {name}")
        if key not in table and name in table.values():
            raise TableError(f"{path}: name {name} is used by two layers")
        table[key] = name

    if not table:
        raise TableError(f"{path}: no layers")
    return table


# ----------------------------------------------------------------------
# Layout reading
# ----------------------------------------------------------------------

def read_layout(path):
    if not os.path.isfile(path):
        raise LayoutError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        message = str(error).strip().splitlines()[0] if str(error).strip() else type(error).__name__
        raise LayoutError(f"{path}: cannot read: {message}")

    tops = layout.top_cells()
    if len(tops) != 1:
        names = " ".join(cell.name for cell in tops) or "no cell"
        raise LayoutError(f"{path}: {len(tops)} top cells, expected one ({names})")
    top = tops[0]
    if not re.fullmatch(r"\S+", top.name):
        raise LayoutError(f"{path}: top cell name \"{top.name}\" has blanks")
    return layout, top


def layer_indexes(layout):
    indexes = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        indexes.setdefault((info.layer, info.datatype), []).append(index)
    return indexes


# Returns the flattened shapes of one LAYER/DATATYPE, merged, and whether
# the layer holds any shape at all (texts included).
def layer_region(layout, top, indexes):
    region = db.Region()
    present = False
    for index in indexes:
        if not top.begin_shapes_rec(index).at_end():
            present = True
        region.insert(top.begin_shapes_rec(index))
    return region.merged(), present


# ----------------------------------------------------------------------
# Layout areas
# ----------------------------------------------------------------------

# The box of a layer holds its texts too, so a label outside shows.
def layer_box(layout, top, indexes):
    box = db.Box()
    for index in indexes:
        box += top.bbox_per_layer(index)
    return box


def layout_lines(path, table, boxes=False):
    layout, top = read_layout(path)
    indexes = layer_indexes(layout)
    dbu = layout.dbu

    lines = []
    for key in sorted(indexes):
        region, present = layer_region(layout, top, indexes[key])
        if not present:
            continue
        area = region.area() * dbu * dbu
        name = table.get(key, "-")
        line = f"{top.name} {key[0]} {key[1]} {name} {area:.6f}"
        if boxes:
            box = layer_box(layout, top, indexes[key])
            line += "".join(f" {value * dbu:.6f}"
                            for value in (box.left, box.bottom, box.right, box.top))
        lines.append(line)
    return lines


# ----------------------------------------------------------------------
# Shape differences
# ----------------------------------------------------------------------

def parse_keys(specs):
    keys = []
    for spec in specs:
        match = re.fullmatch(r"(\d+)/(\d+)", spec)
        if match is None:
            raise ValueError(f"bad layer \"{spec}\", expected LAYER/DATATYPE")
        key = (int(match.group(1)), int(match.group(2)))
        if key in keys:
            raise ValueError(f"layer {spec} is given twice")
        keys.append(key)
    return keys


# Shapes are compared in place, with no shift or alignment of the cells.
def xor_lines(first_path, second_path, keys):
    first_layout, first_top = read_layout(first_path)
    second_layout, second_top = read_layout(second_path)

    # A different database unit would need a scaled and possibly rounded
    # copy, so it is reported instead of compared.
    if abs(first_layout.dbu - second_layout.dbu) > 1e-12:
        raise LayoutError(f"{second_path}: database unit {second_layout.dbu:g} um, "
                          f"{first_path} has {first_layout.dbu:g} um")

    first_indexes = layer_indexes(first_layout)
    second_indexes = layer_indexes(second_layout)
    dbu = first_layout.dbu

    lines = []
    for key in keys:
        first, _ = layer_region(first_layout, first_top, first_indexes.get(key, []))
        second, _ = layer_region(second_layout, second_top, second_indexes.get(key, []))
        difference = (first ^ second).merged()
        area = difference.area() * dbu * dbu
        lines.append(f"{first_top.name} {second_top.name} {key[0]} {key[1]} "
                     f"{difference.count()} {area:.6f}")
    return lines


# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(
        prog="gds_layers.py",
        description="Print CELL LAYER DATATYPE NAME AREA_UM2 for every layer of each GDS, "
                    "and with --box the layer's X1 Y1 X2 Y2 in um. "
                    "With --xor, print CELL_A CELL_B LAYER DATATYPE POLYGONS AREA_UM2 for "
                    "the XOR of each given layer of two GDS files.")
    parser.add_argument("--lyp", default=default_table_file(),
                        help="layer table (default: the kit's sg13g2.lyp under $PDK_ROOT)")
    parser.add_argument("--table", action="store_true",
                        help="print LAYER DATATYPE NAME for every entry of the layer table")
    parser.add_argument("--box", action="store_true",
                        help="add the bounding box of each layer, texts included")
    parser.add_argument("--xor", action="store_true",
                        help="arguments are GDS_A GDS_B LAYER/DATATYPE ...")
    parser.add_argument("gds", nargs="*", metavar="GDS")
    options = parser.parse_args()
    if options.xor:
        if options.table or options.box:
            parser.error("--xor excludes --table and --box")
        if len(options.gds) < 3:
            parser.error("--xor wants GDS_A GDS_B LAYER/DATATYPE ...")
        try:
            keys = parse_keys(options.gds[2:])
        except ValueError as error:
            parser.error(str(error))
    elif not options.table and not options.gds:
        parser.error("no GDS given")

    if options.xor:
        try:
            lines = xor_lines(options.gds[0], options.gds[1], keys)
        except LayoutError as error:
            print(f"gds_layers: {error}", file=sys.stderr)
            return 1
        print("\n".join(lines))
        return 0

    try:
        table = read_table(options.lyp)
    except TableError as error:
        print(f"gds_layers: {error}", file=sys.stderr)
        return 1

    if options.table:
        for key in sorted(table):
            print(f"{key[0]} {key[1]} {table[key]}")

    status = 0
    for path in options.gds:
        try:
            lines = layout_lines(path, table, options.box)
        except LayoutError as error:
            print(f"gds_layers: {error}", file=sys.stderr)
            status = 1
            continue
        if lines:
            print("\n".join(lines))
        sys.stdout.flush()
    return status


if __name__ == "__main__":
    sys.exit(main())

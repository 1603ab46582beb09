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
# Layout areas
# ----------------------------------------------------------------------

def layout_lines(path, table):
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

    # group layer indexes by number, merge per layer
    indexes = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        indexes.setdefault((info.layer, info.datatype), []).append(index)

    lines = []
    for key in sorted(indexes):
        region = db.Region()
        present = False
        for index in indexes[key]:
            if not top.begin_shapes_rec(index).at_end():
                present = True
            region.insert(top.begin_shapes_rec(index))
        if not present:
            continue
        area = region.merged().area() * layout.dbu * layout.dbu
        name = table.get(key, "-")
        lines.append(f"{top.name} {key[0]} {key[1]} {name} {area:.6f}")
    return lines


# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(
        prog="gds_layers.py",
        description="Print CELL LAYER DATATYPE NAME AREA_UM2 for every layer of each GDS.")
    parser.add_argument("--lyp", default=default_table_file(),
                        help="layer table (default: the kit's sg13g2.lyp under $PDK_ROOT)")
    parser.add_argument("--table", action="store_true",
                        help="print LAYER DATATYPE NAME for every entry of the layer table")
    parser.add_argument("gds", nargs="*", metavar="GDS")
    options = parser.parse_args()
    if not options.table and not options.gds:
        parser.error("no GDS given")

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
            lines = layout_lines(path, table)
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

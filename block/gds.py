# ----------------------------------------------------------------------
# gds.py  stream the routed block with the cells' own layouts
# ----------------------------------------------------------------------

import argparse
import os
import re
import sys

import klayout.db as db


def kit_file(*parts):
    return os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", *parts)


def arguments():
    parser = argparse.ArgumentParser(description="routed DEF to GDS")
    parser.add_argument("def_file", metavar="DEF")
    parser.add_argument("output", metavar="GDS")
    parser.add_argument("--tech-lef", default=kit_file("libs.ref", "sg13g2_stdcell", "lef", "sg13g2_tech.lef"))
    parser.add_argument("--site-lef", default="build/lef/ciopad_slice.lef")
    parser.add_argument("--map", default=kit_file("libs.tech", "klayout", "tech", "sg13g2.map"))
    parser.add_argument("--lef-dir", action="append", help="cell LEF folder, searched in order (default build/lef)")
    parser.add_argument("--gds-dir", action="append", help="cell GDS folder, searched in order (default build/gds)")
    return parser.parse_args()


def find(name, folders, suffix):
    for folder in folders:
        path = os.path.join(folder, name + suffix)
        if os.path.isfile(path):
            return os.path.abspath(path)
    sys.exit(f"gds.py: no {name}{suffix} in {' '.join(folders)}")


def masters(def_file):
    with open(def_file) as stream:
        text = stream.read()
    body = re.search(r"^COMPONENTS \d+ ;(.*?)^END COMPONENTS", text, re.M | re.S)
    if not body:
        sys.exit(f"gds.py: {def_file} has no COMPONENTS")
    return sorted(set(re.findall(r"^\s*-\s+\S+\s+(\S+)", body[1], re.M)))


# ----------------------------------------------------------------------
# Read DEF over the cells
# ----------------------------------------------------------------------

def read(options, cells):
    lef_dirs = options.lef_dir or ["build/lef"]
    gds_dirs = options.gds_dir or ["build/gds"]

    config = db.LEFDEFReaderConfiguration()
    config.map_file = os.path.abspath(options.map)
    config.read_lef_with_def = False
    # KLayout takes relative LEF paths from the DEF's folder
    techs = [os.path.abspath(path) for path in (options.tech_lef, options.site_lef)]
    config.lef_files = techs + [find(cell, lef_dirs, ".lef") for cell in cells]
    config.macro_layout_files = [find(cell, gds_dirs, ".gds") for cell in cells]
    # The cells' GDS replaces every LEF abstract, so no LEF geometry is made.
    config.macro_resolution_mode = 2
    config.produce_cell_outlines = False
    config.produce_placement_blockages = False
    config.produce_regions = False

    load = db.LoadLayoutOptions()
    load.lefdef_config = config
    layout = db.Layout()
    layout.read(options.def_file, load)
    return layout


def check(layout, cells):
    top = layout.top_cells()
    if len(top) != 1:
        sys.exit(f"gds.py: {len(top)} top cells, expected one")
    names = {cell.name for cell in layout.each_cell()}
    missing = [cell for cell in cells if cell not in names]
    if missing:
        sys.exit(f"gds.py: the layout lacks {' '.join(missing)}")
    for cell in cells:
        if layout.cell(cell).is_empty():
            sys.exit(f"gds.py: {cell} came out empty")
    return top[0]


def main():
    options = arguments()
    cells = masters(options.def_file)
    layout = read(options, cells)
    top = check(layout, cells)

    os.makedirs(os.path.dirname(options.output) or ".", exist_ok=True)
    layout.write(options.output)
    print(f"gds.py: wrote {options.output} ({top.name}, {len(cells)} cells)")


if __name__ == "__main__":
    main()

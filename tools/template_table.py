# ----------------------------------------------------------------------
# template_table.py  slice template figures read from a built filler
# ----------------------------------------------------------------------

import argparse
import os
import re
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from gds_layers import LayoutError, TableError, default_table_file, read_layout, read_table  # noqa: E402


class TemplateError(Exception):
    pass


# ----------------------------------------------------------------------
# Site
# ----------------------------------------------------------------------

def read_site(path):
    if not os.path.isfile(path):
        raise TemplateError(f"{path}: no such file")
    with open(path) as handle:
        text = handle.read()
    sites = re.findall(r"^SITE\s+(\S+)\s*$(.*?)^END\s+\1\s*$", text, re.M | re.S)
    if len(sites) != 1:
        raise TemplateError(f"{path}: {len(sites)} sites, expected one")
    name, body = sites[0]
    size = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", body, re.M)
    if size is None:
        raise TemplateError(f"{path}: site {name} has no SIZE")
    return name, float(size.group(1)), float(size.group(2))


# ----------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------

class Cell:
    def __init__(self, path, table_path):
        try:
            table = read_table(table_path)
            self.layout, self.top = read_layout(path)
        except (TableError, LayoutError) as error:
            raise TemplateError(str(error))
        self.by_name = {name: key for key, name in table.items()}
        self.dbu = self.layout.dbu

    def region(self, name):
        if name not in self.by_name:
            raise TemplateError(f"no layer {name} in the kit's layer table")
        index = self.layout.find_layer(*self.by_name[name])
        if index is None:
            return db.Region()
        return db.Region(self.top.begin_shapes_rec(index)).merged()

    def labelled(self, name, label):
        key = self.by_name[name.replace(".pin", ".text")]
        index = self.layout.find_layer(*key)
        if index is None:
            raise TemplateError(f"{self.top.name}: no {name} label")
        points = [shape.text.position() for shape in self.top.shapes(index).each()
                  if shape.is_text() and shape.text.string == label]
        if len(points) != 1:
            raise TemplateError(f"{self.top.name}: {len(points)} labels {label} on {name}")
        pieces = [polygon for polygon in self.region(name).each()
                  if polygon.inside(points[0]) or polygon.bbox().contains(points[0])]
        if len(pieces) != 1:
            raise TemplateError(f"{self.top.name}: no {name} shape under the label {label}")
        return pieces[0].bbox()

    def um(self, value):
        return value * self.dbu


def span(cell, box):
    return cell.um(box.bottom), cell.um(box.top)


# The shape of REGION that crosses the line y = AT
def strip(cell, region, at, name):
    line = db.Region(db.Box(cell.top.bbox().left - 1, int(round(at / cell.dbu)) - 1,
                            cell.top.bbox().right + 1, int(round(at / cell.dbu)) + 1))
    pieces = [polygon.bbox() for polygon in region.each()
              if not (db.Region(polygon) & line).is_empty()]
    if len(pieces) != 1:
        raise TemplateError(f"{cell.top.name}: {len(pieces)} {name} shapes cross y = {at:g} um")
    return pieces[0]


# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------

def figures(cell, site):
    site_name, pitch, height = site
    boundary = cell.region("prBoundary.boundary")
    if boundary.count() != 1:
        raise TemplateError(f"{cell.top.name}: {boundary.count()} boundary shapes")
    box = boundary.bbox()
    width = cell.um(box.width())
    sites = width / pitch
    if abs(sites - round(sites)) > 1e-6 or abs(cell.um(box.height()) - height) > 1e-6:
        raise TemplateError(f"{cell.top.name}: boundary {width:g} x {cell.um(box.height()):g} um "
                            f"is not on site {site_name} ({pitch:g} x {height:g} um)")
    sites = int(round(sites))

    rows = [("site", f"{site_name}, CLASS CORE, SYMMETRY X Y"),
            ("pitch (site width)", f"{pitch:.2f} um"),
            ("height", f"{height:.2f} um")]

    def edge_to_edge(shape, name):
        if shape.left != box.left or shape.right != box.right:
            raise TemplateError(f"{cell.top.name}: {name} does not run from edge to edge")

    for net, at in (("VSS", 0.0), ("VDD", height)):
        rail = cell.labelled("Metal1.pin", net)
        edge_to_edge(rail, f"the {net} rail")
        low, high = span(cell, rail)
        rows.append((f"{net} rail", f"Metal1, {high - low:.2f} um wide, y = {low:.2f} to {high:.2f} um"))

    for net in ("VCM", "VBN"):
        track = cell.labelled("Metal5.pin", net)
        edge_to_edge(track, f"the {net} track")
        low, high = span(cell, track)
        rows.append((f"{net} track", f"Metal5, {high - low:.2f} um wide, centred at y = "
                                     f"{(low + high) / 2:.2f} um, edge to edge"))

    activ = cell.region("Activ.drawing")
    contacts = cell.region("Cont.drawing")
    for name, at, kind in (("ptap strip", 0.0, "P+"), ("ntap strip", height, "N+")):
        tap = strip(cell, activ, at, name)
        edge_to_edge(tap, f"the {name}")
        low, high = span(cell, tap)
        inside = contacts & db.Region(tap)
        per_site = inside.count() / sites
        rows.append((name, f"{kind} Activ, y = {low:.2f} to {high:.2f} um, "
                           f"{per_site:g} contact per site"))

    well = cell.region("NWell.drawing")
    if well.count() != 1:
        raise TemplateError(f"{cell.top.name}: {well.count()} NWell shapes")
    well_box = well.bbox()
    low, high = span(cell, well_box)
    side = cell.um(box.left - well_box.left)
    rows.append(("NWell", f"y = {low:.2f} to {high:.2f} um, {side:.2f} um past each side"))

    psd = cell.region("pSD.drawing")
    psd_box = strip(cell, psd, 0.0, "pSD")
    low, high = span(cell, psd_box)
    over_ntap = not (psd & db.Region(strip(cell, activ, height, "ntap strip"))).is_empty()
    if over_ntap or psd.count() != 1:
        raise TemplateError(f"{cell.top.name}: pSD is not one strip under VSS")
    rows.append(("pSD", f"y = {low:.2f} to {high:.2f} um over the ptap strip only"))
    return rows


def table_lines(rows):
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Item", "     - Value"]
    for item, value in rows:
        lines += [f"   * - {item}", f"     - {value}"]
    return lines


def main():
    parser = argparse.ArgumentParser(
        prog="template_table.py",
        description="Print the slice template figures of a built filler as a reStructuredText table.")
    parser.add_argument("--lyp", default=default_table_file(),
                        help="layer table (default: the kit's sg13g2.lyp under $PDK_ROOT)")
    parser.add_argument("site", metavar="SITE.lef")
    parser.add_argument("gds", metavar="FILLER.gds")
    options = parser.parse_args()
    try:
        rows = figures(Cell(options.gds, options.lyp), read_site(options.site))
    except TemplateError as error:
        print(f"template_table: {error}", file=sys.stderr)
        return 1
    print("\n".join(table_lines(rows)))
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ----------------------------------------------------------------------
# beol_geometry.py  PAD to cathode metal geometry by net
# ----------------------------------------------------------------------

import argparse
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tools"))
from gds_layers import TableError, default_table_file, read_table  # noqa: E402

METALS    = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
VIAS      = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]
FACING    = METALS[:5]
GRID_UM   = 0.005


class GeometryError(Exception):
    pass


# ----------------------------------------------------------------------
# Kit layers
# ----------------------------------------------------------------------

def kit_layers(table_path):
    try:
        table = read_table(table_path)
    except TableError as error:
        raise GeometryError(str(error))
    by_name = {name: key for key, name in table.items()}

    names = ["Activ.drawing", "GatPoly.drawing", "Cont.drawing"]
    names += [f"{via}.drawing" for via in VIAS]
    names += [f"{metal}.{purpose}" for metal in METALS for purpose in ("drawing", "text")]
    layers = {}
    for name in names:
        if name not in by_name:
            raise GeometryError(f"{table_path}: no layer {name}")
        layers[name] = by_name[name]
    return layers


# ----------------------------------------------------------------------
# Layout and nets
# ----------------------------------------------------------------------

def read_cell(path, cell_name):
    if not os.path.isfile(path):
        raise GeometryError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        text = str(error).strip()
        message = text.splitlines()[0] if text else type(error).__name__
        raise GeometryError(f"{path}: cannot read: {message}")

    if cell_name is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = " ".join(sorted(cell.name for cell in tops)) or "no cell"
            raise GeometryError(f"{path}: {len(tops)} top cells ({names}), name one with --cell")
        cell = tops[0]
    else:
        cell = layout.cell(cell_name)
        if cell is None:
            names = " ".join(sorted(cell.name for cell in layout.top_cells())) or "no cell"
            raise GeometryError(f"{path}: no cell {cell_name} (top cells: {names})")

    # Every other top cell goes, so the copy and the nets hold this cell alone.
    for other in list(layout.top_cells()):
        if other.cell_index() != cell.cell_index():
            other.prune_cell()
    cell.flatten(True)
    return layout, cell


class Nets:
    def __init__(self, layout, cell, layers):
        self.layout = layout
        self.cell = cell
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
        l2n = self.l2n

        def index(name):
            return layout.layer(*layers[name])

        self.index = {metal: index(f"{metal}.drawing") for metal in METALS}

        # Activ without the gate area, as the kit's deck splits it
        activ = l2n.make_layer(index("Activ.drawing"), "activ_drawing")
        poly = l2n.make_layer(index("GatPoly.drawing"), "gatpoly")
        diffusion = activ - poly
        l2n.register(diffusion, "activ")
        contact = l2n.make_layer(index("Cont.drawing"), "cont")

        self.metal = {}
        self.text = {}
        for metal in METALS:
            self.metal[metal] = l2n.make_layer(index(f"{metal}.drawing"), metal)
            self.text[metal] = l2n.make_text_layer(index(f"{metal}.text"), f"{metal}_text")
        vias = [l2n.make_layer(index(f"{via}.drawing"), via) for via in VIAS]

        l2n.connect(diffusion)
        l2n.connect(contact)
        l2n.connect(diffusion, contact)
        l2n.connect(contact, self.metal["Metal1"])
        for lower, via, upper in zip(METALS, vias, METALS[1:]):
            l2n.connect(self.metal[lower])
            l2n.connect(via)
            l2n.connect(self.metal[lower], via)
            l2n.connect(via, self.metal[upper])
        l2n.connect(self.metal[METALS[-1]])
        for metal in METALS:
            l2n.connect(self.metal[metal], self.text[metal])

        l2n.extract_netlist()
        self.circuit = l2n.netlist().circuit_by_name(cell.name)
        if self.circuit is None:
            raise GeometryError(f"{cell.name}: no circuit after net extraction")

    # A net with labels of two names is a short, which would hide a
    # PAD-to-cathode facing inside one net, so it fails.
    def check_names(self, wanted):
        for net in self.circuit.each_net():
            names = [name for name in net.name.split(",") if name] if net.name else []
            if len(set(names)) > 1 and any(name in wanted for name in names):
                raise GeometryError(f"{self.cell.name}: labels {' and '.join(sorted(set(names)))} "
                                    f"are on one net")

    def layer(self, metal):
        return db.Region(self.cell.begin_shapes_rec(self.index[metal])).merged()

    def named(self, name):
        nets = [net for net in self.circuit.each_net() if net.name == name]
        if not nets:
            raise GeometryError(f"{self.cell.name}: no net labelled {name}")
        return nets

    def region(self, name, metal):
        region = db.Region()
        for net in self.named(name):
            region += self.l2n.shapes_of_net(net, self.metal[metal], True)
        return region.merged()


# ----------------------------------------------------------------------
# Facing edges
# ----------------------------------------------------------------------

# Returns {distance in dbu: facing length in dbu} of the parts of PAD
# and cathode edges that project onto each other within SEARCH dbu.
# Metal of every other net takes part in the check and shields, so a
# cathode edge seen only across another rail does not count.
def facing_lengths(pad, cathode, others, search):
    pairs = pad.separation_check(cathode + others, search, False, db.Metrics.Projection)
    lengths = {}
    for pair in pairs.each():
        if (db.Edges([pair.second]) & cathode).is_empty():
            continue
        distance = int(round(pair.distance()))
        length = min(pair.first.length(), pair.second.length())
        lengths[distance] = lengths.get(distance, 0) + length
    return lengths


# Yields METAL, CATHODE_NAME, PAD and CATHODE regions for every metal and
# cathode net, and fails on a net without shapes on that metal.
def net_pairs(nets, metals, pad_name, cathode_names):
    for metal in metals:
        pad = nets.region(pad_name, metal)
        if pad.is_empty():
            raise GeometryError(f"{nets.cell.name}: {pad_name} has no {metal} shapes")
        for cathode_name in cathode_names:
            cathode = nets.region(cathode_name, metal)
            if cathode.is_empty():
                raise GeometryError(f"{nets.cell.name}: {cathode_name} has no {metal} shapes")
            yield metal, cathode_name, pad, cathode


def facing_lines(nets, metals, pad_name, cathode_names, search_um, dbu):
    search = int(round(search_um / dbu))
    lines = ["metal net d_s_um length_um min_um total_um"]
    for metal, cathode_name, pad, cathode in net_pairs(nets, metals, pad_name, cathode_names):
        others = nets.layer(metal) - pad - cathode
        lengths = facing_lengths(pad, cathode, others, search)
        if not lengths:
            raise GeometryError(f"{nets.cell.name}: no {metal} edges of {pad_name} face "
                                f"{cathode_name} within {search_um:g} um")
        spacing = max(sorted(lengths), key=lambda distance: lengths[distance])
        lines.append(f"{metal} {cathode_name} {spacing * dbu:.3f} "
                     f"{lengths[spacing] * dbu:.3f} {min(lengths) * dbu:.3f} "
                     f"{sum(lengths.values()) * dbu:.3f}")
    return lines


# ----------------------------------------------------------------------
# Least space
# ----------------------------------------------------------------------

# Corners count as well as facing edges, and no other metal shields.
def least_space(pad, cathode, search):
    pairs = pad.separation_check(cathode, search, False, db.Metrics.Euclidian)
    distances = [pair.distance() for pair in pairs.each()]
    return min(distances) if distances else None


def space_lines(nets, metals, pad_name, cathode_names, search_um, dbu):
    search = int(round(search_um / dbu))
    lines = ["metal net least_um"]
    for metal, cathode_name, pad, cathode in net_pairs(nets, metals, pad_name, cathode_names):
        least = least_space(pad, cathode, search)
        value = "none" if least is None else f"{least * dbu:.3f}"
        lines.append(f"{metal} {cathode_name} {value}")
    return lines


# ----------------------------------------------------------------------
# Single-metal copy
# ----------------------------------------------------------------------

# The vertex mean of the largest trapezoid is inside, because a trapezoid
# is convex. It is moved to the 5 nm grid where it stays inside, since
# Magic rescales its whole grid for a label off the grid.
def inner_point(polygon, grid):
    pieces = polygon.decompose_trapezoids()
    piece = max(pieces, key=lambda trapezoid: trapezoid.area())
    points = list(piece.each_point())
    x = sum(point.x for point in points) / len(points)
    y = sum(point.y for point in points) / len(points)
    snapped = db.Point(int(round(x / grid)) * grid, int(round(y / grid)) * grid)
    if polygon.inside(snapped):
        return snapped
    return db.Point(int(round(x)), int(round(y)))


def layer_only(nets, layers, metal, names, out_path):
    layout = db.Layout()
    layout.dbu = nets.layout.dbu
    cell = layout.create_cell(nets.cell.name)
    drawing = layout.layer(*layers[f"{metal}.drawing"])
    text = layout.layer(*layers[f"{metal}.text"])

    grid = max(1, int(round(GRID_UM / layout.dbu)))
    counts = {name: 0 for name in names}
    for name in names:
        nets.named(name)
    unnamed = 0
    for net in nets.circuit.each_net():
        region = nets.l2n.shapes_of_net(net, nets.metal[metal], True).merged()
        if region.is_empty():
            continue
        for polygon in region.each():
            cell.shapes(drawing).insert(polygon)
            if net.name:
                cell.shapes(text).insert(db.Text(net.name, db.Trans(inner_point(polygon, grid))))
                counts[net.name] = counts.get(net.name, 0) + 1
            else:
                unnamed += 1

    for name in names:
        if counts[name] == 0:
            raise GeometryError(f"{nets.cell.name}: {name} has no {metal} shapes")
    folder = os.path.dirname(os.path.abspath(out_path))
    os.makedirs(folder, exist_ok=True)
    layout.write(out_path)
    lines = ["net pieces"]
    lines += [f"{name} {counts[name]}" for name in sorted(counts)]
    if unnamed:
        lines.append(f"- {unnamed}")
    return lines


# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(
        prog="beol_geometry.py",
        description="With --facing, print METAL NET D_S_UM LENGTH_UM MIN_UM TOTAL_UM for "
                    "each metal and cathode net: the PAD-to-cathode space with the "
                    "longest facing length, that length, the least space and the facing "
                    "length within the search distance. With --space, print METAL NET LEAST_UM, "
                    "the least PAD-to-cathode distance corners included, or none within the "
                    "search distance. With --layer-only, write a flat copy "
                    "holding one metal, every piece labelled with its net.")
    mode = parser.add_mutually_exclusive_group(required=True)
    mode.add_argument("--facing", action="store_true", help="measure facing edges")
    mode.add_argument("--space", action="store_true", help="measure the least space")
    mode.add_argument("--layer-only", metavar="METAL", help="write a copy with METAL alone")
    parser.add_argument("--metal", action="append", metavar="METAL",
                        help="metal for --facing or --space, repeatable (default Metal1 to Metal5)")
    parser.add_argument("--out", metavar="GDS", help="output of --layer-only")
    parser.add_argument("--cell", help="cell to read (default: the only top cell)")
    parser.add_argument("--pad", default="PAD", help="pad net label (default PAD)")
    parser.add_argument("--cathode", action="append", metavar="NET",
                        help="cathode net label, repeatable (default VDD and VSS)")
    parser.add_argument("--search", type=float, default=3.0,
                        help="search distance in um (default 3)")
    parser.add_argument("--lyp", default=default_table_file(),
                        help="layer table (default: the kit's sg13g2.lyp under $PDK_ROOT)")
    parser.add_argument("gds", metavar="GDS")
    options = parser.parse_args()

    cathodes = options.cathode or ["VDD", "VSS"]
    if options.pad in cathodes:
        parser.error(f"{options.pad} is both the pad and a cathode net")
    if options.search <= 0:
        parser.error(f"search distance {options.search:g} um is not above zero")
    metals = options.metal or FACING
    if options.layer_only is not None:
        metals = [options.layer_only]
        if options.metal:
            parser.error("--metal belongs to --facing and --space")
        if not options.out:
            parser.error("--layer-only needs --out GDS")
    elif options.out:
        parser.error("--out belongs to --layer-only")
    for metal in metals:
        if metal not in METALS:
            parser.error(f"unknown metal {metal}, expected one of {' '.join(METALS)}")

    try:
        layers = kit_layers(options.lyp)
        layout, cell = read_cell(options.gds, options.cell)
        nets = Nets(layout, cell, layers)
        names = [options.pad] + cathodes
        nets.check_names(names)
        if options.facing:
            lines = facing_lines(nets, metals, options.pad, cathodes, options.search, layout.dbu)
        elif options.space:
            lines = space_lines(nets, metals, options.pad, cathodes, options.search, layout.dbu)
        else:
            lines = layer_only(nets, layers, options.layer_only, names, options.out)
    except GeometryError as error:
        print(f"beol_geometry: {error}", file=sys.stderr)
        return 1

    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())

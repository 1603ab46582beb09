# ----------------------------------------------------------------------
# npn_check.py  placed npn13G2 devices against fresh kit PCells
# ----------------------------------------------------------------------

import os
import re
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from gds_layers import LayoutError, TableError, default_table_file, read_layout, read_table  # noqa: E402

USAGE = "usage: npn_check.py GDS ..."

# device cells as klayout/npn_cells.py names them, with an optional
# suffix for a renamed copy
DEVICE_NAME = re.compile(r"npn13G2_nx(\d+)(?:[$_].*)?")
DEVICE_PREFIX = "npn13G2"
NX_RANGE = range(1, 11)

# GDS property that holds Magic's instance name
NAME_PROPERTY = 61

# The parent cell wires the device on these layers, so only the device's
# own shapes are compared there. Every other layer is compared with the
# parent's shapes over the device included.
WIRING = {"Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2",
          "Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2", "prBoundary"}

# layers that mark a bipolar device and belong to no other shape
MARKS = {"TRANS", "EmWind", "HeatTrans"}


class CheckError(Exception):
    pass


# ----------------------------------------------------------------------
# Kit PCells
# ----------------------------------------------------------------------

class Kit:
    def __init__(self):
        self.cells = {}
        self.generator = None

    # klayout/npn_cells.py loads the kit's library in a private temporary
    # folder. The library exits the process on a broken module.
    def load(self):
        kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
        python = os.path.join(kit, "python")
        if not os.path.isdir(python):
            raise CheckError(f"no kit PCells under {python}")
        os.environ.setdefault("KLAYOUT_PATH", kit)
        sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "klayout"))
        try:
            import npn_cells
        except (Exception, SystemExit) as error:
            raise CheckError(f"cannot load the kit's PCell library: {error or type(error).__name__}")
        self.generator = npn_cells

    # Made by klayout/npn_cells.py: the PCell with Nx set and every other
    # parameter at its default, flattened with its texts.
    def device(self, nx):
        if nx in self.cells:
            return self.cells[nx]
        if self.generator is None:
            self.load()
        try:
            layout, top = self.generator.device(nx)
        except RuntimeError as error:
            raise CheckError(str(error))
        self.cells[nx] = (layout, top)
        return layout, top


# ----------------------------------------------------------------------
# Layout pieces
# ----------------------------------------------------------------------

def keys_of(layout):
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        found.setdefault((info.layer, info.datatype), []).append(index)
    return found


def shapes(cell, indexes):
    region = db.Region()
    for index in indexes:
        region.insert(cell.begin_shapes_rec(index))
    return region.merged()


# Left unmerged, because a merge in the top cell snaps crossings of
# diagonal edges there, and a mirrored device would not match its PCell.
def shapes_in(cell, indexes, box):
    region = db.Region()
    for index in indexes:
        region.insert(cell.begin_shapes_rec_touching(index, box))
    return region


def texts(cell, key_indexes, dbu):
    found = []
    for key, indexes in key_indexes.items():
        for index in indexes:
            iterator = cell.begin_shapes_rec(index)
            iterator.shape_flags = db.Shapes.STexts
            while not iterator.at_end():
                text = iterator.shape().text.transformed(iterator.trans())
                found.append((key, text.string, round(text.x * dbu, 3), round(text.y * dbu, 3)))
                iterator.next()
    return sorted(found)


def layer_name(table, key):
    return f"{table.get(key, '-')} ({key[0]}/{key[1]})"


def base_name(table, key):
    return table.get(key, "").split(".")[0]


def microns(box, dbu):
    return " ".join(f"{value * dbu:.3f}" for value in (box.left, box.bottom, box.right, box.top))


def placement(trans, dbu):
    return f"{trans.disp.x * dbu:.3f} {trans.disp.y * dbu:.3f} {trans.to_s().split()[0]}"


# ----------------------------------------------------------------------
# Devices in a cell
# ----------------------------------------------------------------------

# Returns one (label, cell, nx, trans) per placed device, sorted by label,
# where TRANS takes the device frame to the top cell.
def placements(layout, top):
    found = []
    iterator = top.begin_instances_rec()
    while not iterator.at_end():
        element = iterator.current_inst_element()
        cell = layout.cell(iterator.inst_cell().cell_index())
        if cell.name.startswith(DEVICE_PREFIX):
            trans = iterator.trans() * element.specific_cplx_trans()
            name = element.inst().property(NAME_PROPERTY)
            label = str(name) if name is not None else f"{cell.name} at {placement(trans, layout.dbu)}"
            match = DEVICE_NAME.fullmatch(cell.name)
            nx = int(match.group(1)) if match else None
            found.append((label, cell, nx, trans))
        iterator.next()
    return sorted(found, key=lambda item: (item[0], item[3].disp.x, item[3].disp.y))


class Report:
    def __init__(self):
        self.problems = 0

    def fail(self, subject, reason):
        print(f"npn {subject}: FAIL {reason}")
        sys.stdout.flush()
        self.problems += 1

    def say(self, line):
        print(line)
        sys.stdout.flush()


# Compares one placement with the kit's device in the device frame and
# returns the numbers of layers and texts compared, or None on a failure.
def compare(report, subject, layout, top, cell, trans, kit_layout, kit_top, table):
    dbu = layout.dbu
    if abs(trans.mag - 1) > 1e-9 or (trans.is_complex() and abs(trans.angle % 90) > 1e-9):
        report.fail(subject, f"placed with magnification {trans.mag:g} and angle {trans.angle:g}, "
                             f"not as drawn")
        return None
    if abs(kit_layout.dbu - dbu) > 1e-12:
        raise CheckError(f"database unit {dbu:g} um, the kit's PCell has {kit_layout.dbu:g} um")

    own_keys = keys_of(layout)
    kit_keys = keys_of(kit_layout)

    # device frame window and its place in the top cell
    window = kit_top.bbox() + cell.bbox()
    back = trans.inverted()
    top_window = window.transformed(trans)

    candidates = set(kit_keys)
    for key, indexes in own_keys.items():
        if not shapes(cell, indexes).is_empty():
            candidates.add(key)
        elif base_name(table, key) not in WIRING and not shapes_in(top, indexes, top_window).is_empty():
            candidates.add(key)

    before = report.problems
    for key in sorted(candidates):
        expected = shapes(kit_top, kit_keys.get(key, []))
        indexes = own_keys.get(key, [])
        if base_name(table, key) in WIRING:
            found = shapes(cell, indexes)
        else:
            found = shapes_in(top, indexes, top_window).transformed(back) & db.Region(window)
        difference = (found ^ expected).merged()
        if not difference.is_empty():
            report.fail(subject, f"{layer_name(table, key)} differs from the kit's PCell, XOR "
                                 f"{difference.area() * dbu * dbu:.6f} um2 in {difference.count()} "
                                 f"polygons, box {microns(difference.bbox(), dbu)} um in the device frame")

    kit_texts = texts(kit_top, kit_keys, kit_layout.dbu)
    own_texts = texts(cell, own_keys, dbu)
    for text in sorted(set(kit_texts) | set(own_texts)):
        missing = kit_texts.count(text) - own_texts.count(text)
        if missing != 0:
            key, string, x, y = text
            kind = "missing" if missing > 0 else "extra"
            report.fail(subject, f"text '{string}' on {layer_name(table, key)} at {x:.3f} {y:.3f} "
                                 f"{kind} ({abs(missing)}) against the kit's PCell")
    if report.problems == before:
        return len(candidates), len(kit_texts)
    return None


def check_file(report, kit, table, path):
    try:
        layout, top = read_layout(path)
    except LayoutError as error:
        report.fail(path, str(error))
        return

    found = placements(layout, top)
    if not found:
        report.fail(top.name, f"no {DEVICE_PREFIX} device in {path}")

    covered = db.Region()
    for label, cell, nx, trans in found:
        subject = f"{top.name} {label}"
        covered.insert(db.Box(cell.bbox()).transformed(trans))
        if nx is None or nx not in NX_RANGE:
            report.fail(subject, f"cell {cell.name} does not name an emitter count from 1 to 10")
            continue
        kit_layout, kit_top = kit.device(nx)
        counts = compare(report, subject, layout, top, cell, trans, kit_layout, kit_top, table)
        if counts is not None:
            report.say(f"npn {subject}: {cell.name} at {placement(trans, layout.dbu)}, "
                       f"{counts[0]} layers and {counts[1]} texts equal to the kit's PCell")

    # A device drawn flat or left beside the cells is not compared, so its
    # marks must not be found outside the placed devices.
    for key, indexes in sorted(keys_of(layout).items()):
        if base_name(table, key) not in MARKS:
            continue
        loose = shapes(top, indexes) - covered.merged()
        if not loose.is_empty():
            report.fail(top.name, f"{layer_name(table, key)} outside every {DEVICE_PREFIX} device, "
                                  f"{loose.area() * layout.dbu ** 2:.6f} um2 in {loose.count()} "
                                  f"polygons, box {microns(loose.bbox(), layout.dbu)} um")


# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------

def main(arguments):
    if not arguments or any(argument.startswith("-") for argument in arguments):
        print(USAGE, file=sys.stderr)
        return 2

    report = Report()
    try:
        table = read_table(default_table_file())
    except TableError as error:
        report.fail("table", str(error))
        table = None

    if table is not None:
        kit = Kit()
        for path in arguments:
            try:
                check_file(report, kit, table, path)
            except CheckError as error:
                report.fail(path, str(error))

    if report.problems == 0:
        print("npn: pass")
    else:
        print(f"npn: FAIL, problems: {report.problems}")
    return 1 if report.problems else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

# ----------------------------------------------------------------------
# npn_cells.py  npn13G2 device cells from the kit's PCells
# ----------------------------------------------------------------------

import os
import shutil
import sys
import tempfile

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [KIT, os.path.join(KIT, "pycell4klayout-api", "source", "python")]

import pya

# The kit's library writes its preprocessed modules under fixed names in
# the temporary folder, so a private folder keeps two runs at once apart.
_private = tempfile.mkdtemp(prefix="npn_cells_")
tempfile.tempdir = _private
try:
    import sg13g2_pycell_lib  # noqa: F401  registers the SG13_dev library
finally:
    tempfile.tempdir = None
    shutil.rmtree(_private, ignore_errors=True)

USAGE = "usage: npn_cells.py FOLDER NX ..."

# layer numbers in the kit's GDS map
ACTIV    = (1, 0)
NSD      = (7, 21)
CONTACT  = (6, 0)
METAL1   = (8, 0)
METAL2   = (10, 0)
PSD      = (14, 0)
TRANS    = (26, 0)
EMITTER  = (33, 0)

# The kit's deck takes an npn13G2 emitter of exactly this size (um).
EMITTER_SIZE = (0.07, 0.9)


def cell_name(nx):
    return f"npn13G2_nx{nx}"


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return pya.Region()
    return pya.Region(cell.begin_shapes_rec(index)).merged()


# ----------------------------------------------------------------------
# Device cell
# ----------------------------------------------------------------------

def device(nx):
    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell_name(nx))
    pcell = layout.create_cell("npn13G2", "SG13_dev", {"Nx": nx})
    if pcell is None:
        raise RuntimeError("the kit's SG13_dev library has no npn13G2")
    top.insert(pya.CellInstArray(pcell.cell_index(), pya.Trans()))

    # Texts (63/0) and pin shapes are kept. The kit's DRC deck knows the
    # device by its 'npn13G2' and 'E' texts and its Metal2 pin, and only
    # then exempts it from CntB.h1 and nSDB.e.
    top.flatten(True)
    return layout, top


# ----------------------------------------------------------------------
# Terminals
# ----------------------------------------------------------------------

# Collector metal lies on contacts to plain Activ, base metal on contacts
# inside the nSD block, and the emitters share one Metal2 bar.
def terminals(layout, top, nx):
    activ    = region(layout, top, ACTIV)
    block    = region(layout, top, NSD)
    contacts = region(layout, top, CONTACT)
    metal1   = region(layout, top, METAL1)
    metal2   = region(layout, top, METAL2)
    windows  = region(layout, top, EMITTER)

    sizes = {(round(box.width() * layout.dbu, 3), round(box.height() * layout.dbu, 3))
             for box in (shape.bbox() for shape in windows.each())}
    if windows.count() != nx or sizes != {EMITTER_SIZE}:
        raise RuntimeError(f"Nx={nx}: {windows.count()} emitters of {sorted(sizes)} um, "
                           f"not {nx} of {EMITTER_SIZE}")

    device_area = region(layout, top, TRANS)
    collector = metal1.interacting(contacts.inside(activ & device_area).not_interacting(block))
    base      = metal1.interacting(contacts & block)
    emitter   = metal2
    found = {}
    for name, shapes in (("collector", collector), ("base", base), ("emitter", emitter)):
        if shapes.count() != 1:
            raise RuntimeError(f"Nx={nx}: {shapes.count()} {name} shapes, not one")
        found[name] = shapes.bbox()
    found["outline"] = region(layout, top, PSD).bbox()
    found["ring"] = activ.bbox()
    return found


def microns(box, dbu):
    return " ".join(f"{value * dbu:.3f}" for value in (box.left, box.bottom, box.right, box.top))


# ----------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------

# The terminal file is a Tcl dict of boxes in um, in the cell's own
# coordinates, which magic/lib/npn.tcl reads.
def write(folder, nx):
    layout, top = device(nx)
    found = terminals(layout, top, nx)
    name = cell_name(nx)
    options = pya.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    layout.write(os.path.join(folder, name + ".gds"), options)
    lines = [f"nx        {nx}"]
    for key in ("outline", "ring", "collector", "base", "emitter"):
        lines.append(f"{key:<9} {{{microns(found[key], layout.dbu)}}}")
    with open(os.path.join(folder, name + ".terminals"), "w") as channel:
        channel.write("\n".join(lines) + "\n")
    print(f"npn_cells: wrote {os.path.join(folder, name)}.gds")


def main(arguments):
    if len(arguments) < 2:
        print(USAGE, file=sys.stderr)
        return 2
    folder, counts = arguments[0], arguments[1:]
    for count in counts:
        if not count.isdigit() or not 1 <= int(count) <= 10:
            print(f"npn_cells: Nx '{count}' is not a whole number from 1 to 10", file=sys.stderr)
            return 2
    os.makedirs(folder, exist_ok=True)
    for count in counts:
        write(folder, int(count))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

# ----------------------------------------------------------------------
# pex_names.py  names diode segments of a klayout-pex netlist by position
# ----------------------------------------------------------------------
"""Usage: pex_names.py LVSDB NETLIST SCHEMATIC CELL OUTPUT

Renames every diode instance X$N of the klayout-pex netlist to
X<diode>_f<finger>_s<segment>, where diode is up (dpantenna) or down
(dantenna), fingers count from the left and segments from the bottom,
both from 1.  The ports are written in the schematic's order.
"""

import math
import os
import re
import sys

KINDS = {"dantenna": "down", "dpantenna": "up"}


SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?$", re.I)


class Failure(Exception):
    pass


def spice_number(text):
    match = NUMBER.match(text)
    if not match:
        raise ValueError(text)
    value = float(match.group(1))
    if match.group(2):
        value *= SCALES[match.group(2).lower()]
    return value


# ----------------------------------------------------------------------
# Device positions
# ----------------------------------------------------------------------

def positions(lvsdb, cell):
    import klayout.db as db

    if not os.path.isfile(lvsdb):
        raise Failure(f"no LVS database {lvsdb}")
    lvs = db.LayoutVsSchematic()
    try:
        lvs.read(lvsdb)
    except RuntimeError as error:
        raise Failure(f"cannot read {lvsdb}: {str(error).splitlines()[0]}")
    netlist = lvs.netlist()
    circuit = netlist.circuit_by_name(cell) if netlist else None
    if circuit is None:
        raise Failure(f"{lvsdb} has no circuit {cell}")

    devices = {}
    for device in circuit.each_device():
        model = device.device_class().name.lower()
        if model not in KINDS:
            raise Failure(f"device {device.expanded_name()} of {cell} is a {model}, not a diode segment")
        name = device.expanded_name()
        if name in devices:
            raise Failure(f"{lvsdb}: two devices of {cell} are named {name}")
        where = device.trans.disp
        devices[name] = (KINDS[model], model, round(where.x, 3), round(where.y, 3))
    if not devices:
        raise Failure(f"{lvsdb}: {cell} has no devices")
    return devices


# Each diode's segments must fill a grid of fingers by segments, one
# device at each place.
def grid_names(devices):
    names = {}
    for kind in sorted({entry[0] for entry in devices.values()}):
        mine = {name: entry for name, entry in devices.items() if entry[0] == kind}
        columns = sorted({entry[2] for entry in mine.values()})
        rows = sorted({entry[3] for entry in mine.values()})
        places = {}
        for name, entry in mine.items():
            place = (columns.index(entry[2]) + 1, rows.index(entry[3]) + 1)
            if place in places:
                raise Failure(f"{kind} devices {places[place]} and {name} share the place "
                              f"x {entry[2]} um, y {entry[3]} um")
            places[place] = name
        if len(places) != len(columns) * len(rows):
            raise Failure(f"{kind} diode has {len(places)} segments, not {len(columns)} fingers "
                          f"x {len(rows)} segments")
        for (finger, segment), name in places.items():
            names[name] = f"X{kind}_f{finger}_s{segment}"
    return names


# ----------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------

def statements(path):
    if not os.path.isfile(path):
        raise Failure(f"no netlist {path}")
    lines = []
    with open(path) as handle:
        for raw in handle:
            line = raw.rstrip("\r\n")
            if line.startswith("+"):
                if not lines:
                    raise Failure(f"{path}: continuation line before any statement")
                lines[-1] += " " + line[1:].strip()
            else:
                lines.append(line)
    return lines


def subckt_ports(path, cell):
    for line in statements(path):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            ports = [word for word in words[2:] if "=" not in word]
            if not ports:
                raise Failure(f"{path}: subcircuit {cell} has no ports")
            return ports
    raise Failure(f"{path}: no subcircuit {cell}")


def rename(netlist, cell, devices, names, ports):
    inside = False
    found = False
    seen = set()
    body = []
    kpex_ports = None
    for line in statements(netlist):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        first = words[0].lower()
        if first == ".subckt":
            if inside:
                raise Failure(f"{netlist}: .subckt inside {cell}")
            if found or len(words) < 2 or words[1] != cell:
                raise Failure(f"{netlist}: unexpected subcircuit \"{line}\"")
            inside = found = True
            kpex_ports = [word for word in words[2:] if "=" not in word]
            continue
        # Nothing but the cell's own subcircuit is expected, so a statement
        # outside it is an error rather than dropped.
        if not inside:
            if first != ".end":
                raise Failure(f"{netlist}: statement outside subcircuit {cell} \"{line}\"")
            continue
        if first == ".ends":
            inside = False
            continue
        if first.startswith("x"):
            match = re.match(r"^X(\S+)$", words[0])
            if not match or len(words) < 4:
                raise Failure(f"{netlist}: garbled instance \"{line}\"")
            name = match.group(1)
            if name not in devices:
                raise Failure(f"{netlist}: instance {words[0]} is not a device of the LVS database")
            if words[3].lower() != devices[name][1]:
                raise Failure(f"{netlist}: {words[0]} is a {words[3]}, the LVS database has a {devices[name][1]}")
            if name in seen:
                raise Failure(f"{netlist}: instance {words[0]} appears twice")
            seen.add(name)
            words[0] = names[name]
            body.append(" ".join(words))
        elif first[0] in "rc":
            if len(words) != 4:
                raise Failure(f"{netlist}: garbled element \"{line}\"")
            try:
                value = spice_number(words[3])
            except ValueError:
                raise Failure(f"{netlist}: {words[0]} has value '{words[3]}', not a number")
            if not math.isfinite(value) or value < 0:
                raise Failure(f"{netlist}: {words[0]} has value {words[3]}")
            body.append(line.strip())
        else:
            raise Failure(f"{netlist}: unexpected statement \"{line}\"")
    if not found:
        raise Failure(f"{netlist}: no subcircuit {cell}")
    if inside:
        raise Failure(f"{netlist}: subcircuit {cell} has no .ends")
    missing = sorted(set(devices) - seen)
    if missing:
        raise Failure(f"{netlist}: no instance for device(s) {', '.join('$' + m.lstrip('$') for m in missing[:5])}")
    if sorted(kpex_ports) != sorted(ports):
        raise Failure(f"{netlist}: ports {' '.join(kpex_ports)} differ from the schematic's {' '.join(ports)}")
    return body


# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------

def main(argv):
    if len(argv) != 6:
        print(__doc__.strip().splitlines()[0], file=sys.stderr)
        return 2
    lvsdb, netlist, schematic, cell, output = argv[1:]
    try:
        devices = positions(lvsdb, cell)
        names = grid_names(devices)
        ports = subckt_ports(schematic, cell)
        body = rename(netlist, cell, devices, names, ports)
    except Failure as failure:
        print(f"pex_names.py: {failure}", file=sys.stderr)
        return 1

    partial = output + ".partial"
    with open(partial, "w") as handle:
        handle.write(f"* {cell}, extracted by klayout-pex 2.5D with resistance, "
                     f"diode segments named by tools/pex_names.py\n")
        handle.write(f".subckt {cell} {' '.join(ports)}\n")
        for line in body:
            handle.write(line + "\n")
        handle.write(f".ends {cell}\n")
    os.replace(partial, output)
    print(f"pex_names.py: wrote {output} ({len(names)} diode segments, {len(body) - len(names)} R and C)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

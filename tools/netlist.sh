#!/usr/bin/env bash
# ----------------------------------------------------------------------
# netlist.sh  xschem schematic to LVS netlist in batch
# ----------------------------------------------------------------------
set -euo pipefail

schematic=${1:?usage: netlist.sh SCHEMATIC OUTPUT}
output=${2:?usage: netlist.sh SCHEMATIC OUTPUT}
kit=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2
cell=$(basename "$schematic" .sch)
root=$(pwd)
work=$root/build/xschem/$cell
mkdir -p "$work/home/.xschem" "$(dirname "$output")" build/log
rm -f "$output" "$work/$cell.spice"

# Each run gets its own HOME and keeps undo in memory, because xschem
# runs that start together in one HOME can exit early with no netlist.
log=$root/build/log/xschem_$cell.log
(cd "$(dirname "$schematic")" && HOME=$work/home xschem -n -s -q -x \
    --rcfile "$kit/libs.tech/xschem/xschemrc" \
    --tcl 'set lvs_netlist 1; set undo_type memory' \
    -o "$work" "$root/$schematic") > "$log" 2>&1 || true

netlist=$work/$cell.spice
if [ ! -s "$netlist" ] || ! grep -q "^\.subckt $cell " "$netlist" || ! grep -q "^\.ends" "$netlist"; then
    cat "$log" >&2
    echo "netlist.sh: no netlist of $cell from $schematic" >&2
    exit 1
fi
cp "$netlist" "$output"
echo "netlist.sh: wrote $output"

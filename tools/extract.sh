#!/usr/bin/env bash
# ----------------------------------------------------------------------
# extract.sh  Magic capacitance extraction of one GDS cell
# ----------------------------------------------------------------------
set -euo pipefail

gds=${1:?usage: extract.sh GDS CELL OUTPUT.spice}
cell=${2:?missing cell}
output=${3:?missing output}
kit=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2
rcfile=$kit/libs.tech/magic/ihp-sg13g2.magicrc

[ -f "$gds" ] || { echo "extract.sh: no GDS $gds" >&2; exit 1; }
gds=$(cd "$(dirname "$gds")" && pwd)/$(basename "$gds")
mkdir -p "$(dirname "$output")"
output=$(cd "$(dirname "$output")" && pwd)/$(basename "$output")
work=${output%.spice}.magic
rm -rf "$work" "$output"
mkdir -p "$work"

# The same extraction settings as signoff's, for copies that its LVS
# would refuse (one metal alone has no devices).
cat > "$work/extract.tcl" <<TCL
crashbackups stop
if {[catch {
    drc off
    gds read {$gds}
    if {[cellname list exists {$cell}] eq 0} { error "no cell $cell in $gds" }
    load {$cell}
    select top cell
    expand
    extract do local
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    extract no resistance
    extract do aliases
    extract all
    ext2spice -o $cell.spice
} message]} {
    puts stderr "extract.sh: \$message"
    close [open failed w]
}
quit -noprompt
TCL

(cd "$work" && magic -dnull -noconsole -rcfile "$rcfile" extract.tcl) > "$work/extract.log" 2>&1 || true
if [ ! -f "$work/failed" ] && grep -Eq "^\.subckt $cell( |$)" "$work/$cell.spice" 2>/dev/null; then
    cp "$work/$cell.spice" "$output"
fi
if [ ! -f "$output" ]; then
    grep -E "extract.sh:|Error" "$work/extract.log" | head -5 >&2 || true
    rm -f "$output"
    echo "extract.sh: extraction of $cell failed, see $work/extract.log" >&2
    exit 1
fi

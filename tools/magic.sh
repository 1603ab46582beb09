#!/usr/bin/env bash
# ----------------------------------------------------------------------
# magic.sh  run a Magic Tcl script in batch with the kit's tech
# ----------------------------------------------------------------------
set -euo pipefail

mode=${1:?usage: magic.sh gds SCRIPT CELL | magic.sh lef SCRIPT CELL}
script=${2:?missing script}
cell=${3:?missing cell}
root=$(pwd)
kit=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2
rcfile=$kit/libs.tech/magic/ihp-sg13g2.magicrc
# A capacitance-study variant has one metal's cathode offset set to zero.
# Signoff runs the study once per corner at the same time, so a variant
# keeps its GDS, Magic files and log in its own folder.
flat=${CIOPAD_FLAT_METAL:-}
gds_dir=${CIOPAD_GDS_DIR:-build/gds}
mkdir -p "$gds_dir" build/lef build/log
gds_dir=$(cd "$gds_dir" && pwd)
if [ -n "${CIOPAD_GDS_DIR:-}" ]; then
    work=$gds_dir/mag
    logs=$gds_dir
else
    work=$root/build/mag
    logs=$root/build/log
fi
mkdir -p "$work"

case $mode in
    gds) output=$gds_dir/$cell.gds ;;
    lef) output=$root/build/lef/$cell.lef ;;
    *)   echo "magic.sh: unknown mode $mode" >&2; exit 2 ;;
esac
[ -f "$script" ] || { echo "magic.sh: no script $script" >&2; exit 2; }
rm -f "$output"

# Magic ends a batch script with status 0 even after a Tcl error, so the
# run file catches the error, writes a flag and quits.
run=$work/run_${mode}_$cell.tcl
flag=$work/failed_${mode}_$cell
rm -f "$flag"
cat > "$run" <<TCL
set ::ciopad_root {$root}
set ::ciopad_cell {$cell}
set ::ciopad_output {$output}
set ::ciopad_flat_metal {$flat}
if {[catch {source {$root/$script}} message]} {
    puts stderr "magic.sh: \$message"
    close [open {$flag} w]
} elseif {"$mode" eq "gds"} {
    if {[catch {
        select top cell
        save $cell
        gds write {$output}
    } message]} {
        puts stderr "magic.sh: \$message"
        close [open {$flag} w]
    }
}
quit -noprompt
TCL

log=$logs/magic_${mode}_$cell.log
(cd "$work" && magic -dnull -noconsole -rcfile "$rcfile" "$run") > "$log" 2>&1 || true
if [ -f "$flag" ] || [ ! -s "$output" ]; then
    grep -E "magic.sh:|Error|error" "$log" | head -20 >&2 || true
    rm -f "$output"
    echo "magic.sh: $mode of $cell failed, see $log" >&2
    exit 1
fi
echo "magic.sh: wrote ${output#$root/}"

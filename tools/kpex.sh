#!/usr/bin/env bash
# ----------------------------------------------------------------------
# kpex.sh  resistance and capacitance extraction by klayout-pex
# ----------------------------------------------------------------------
set -euo pipefail

usage="usage: kpex.sh GDS CELL SCHEMATIC OUTPUT.spice"

KPEX_VENV=${KPEX_VENV:-${HOME:?HOME is not set}/.local/share/ciopadslice/kpex}
KPEX_VERSION=0.6.12

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
kpex=$KPEX_VENV/bin/kpex

fail() {
    echo "kpex.sh: $*" >&2
    exit 1
}

usage_error() {
    echo "kpex.sh: $*" >&2
    echo "$usage" >&2
    exit 2
}

# ----------------------------------------------------------------------
# Arguments
# ----------------------------------------------------------------------

(( $# == 4 )) || usage_error "expected 4 arguments, got $#"
gds=$1
cell=$2
schematic=$3
output=$4

[[ -n $output && ! -d $output ]] || usage_error "bad output file \"$output\""

# A failed run must leave no result behind.
rm -f "$output"

[[ $cell =~ ^[A-Za-z_][A-Za-z0-9_]*$ ]] || usage_error "bad cell name \"$cell\""

[[ -x $kpex ]] || fail "missing tool: kpex (expected $kpex, run tools/install.sh)"
kpex=$(cd "$(dirname "$kpex")" && pwd)/kpex
version=$("$kpex" --version 2>&1) || fail "kpex does not answer --version: $version"
[[ $version == "kpex $KPEX_VERSION" ]] \
    || fail "kpex $KPEX_VERSION wanted, $kpex says \"$version\""

[[ -f $gds ]] || fail "missing GDS: $gds"
[[ -s $gds ]] || fail "empty GDS: $gds"
gds=$(cd "$(dirname "$gds")" && pwd)/$(basename "$gds")
[[ -f $schematic ]] || fail "missing schematic: $schematic"
[[ -s $schematic ]] || fail "empty schematic: $schematic"
schematic=$(cd "$(dirname "$schematic")" && pwd)/$(basename "$schematic")

# Checked ahead of the kpex run, which takes minutes.
python=${PYTHON_EXE:-/opt/eda/bin/python3}
"$python" -c "import klayout.db" > /dev/null 2>&1 \
    || fail "missing tool: python with the klayout module ($python)"

mkdir -p "$(dirname "$output")"

# ----------------------------------------------------------------------
# kpex run
# ----------------------------------------------------------------------

# Only the cell's own folder is emptied, because CIOPAD_KPEX_DIR can
# point at a folder that holds other runs.
base=${CIOPAD_KPEX_DIR:-$root/build/work/kpex}
run=$base/$cell
rm -rf "$run"
mkdir -p "$run"
run=$(cd "$run" && pwd)
log=$run/kpex.log

# The environment can carry PDK=sky130A, and a narrow terminal width
# would wrap the log lines that are searched below.
start=$SECONDS
status=0
(cd "$run" && PDK=ihp-sg13g2 COLUMNS=240 "$kpex" extract \
    --pdk ihp-sg13g2 \
    --2.5D \
    --mode RC \
    --gds "$gds" \
    --schematic "$schematic" \
    --cell "$cell" \
    --out-dir "$run/out" \
    --cache-lvs false \
    --threads 1) > "$log" 2>&1 || status=$?
seconds=$(( SECONDS - start ))

# kpex logs an error and then often ends in a traceback, so its own
# message comes first and the last line of the log only without one.
if (( status != 0 )); then
    reason=$(sed -nE 's/^\[[0-9:]+\] +ERROR +(.*[^ ]) +[A-Za-z0-9_]+\.py:[0-9]+ *$/\1/p' "$log" | head -1 || true)
    [[ -n $reason ]] || reason=$(grep -v '^[[:space:]]*$' "$log" | tail -1 | sed -E 's/ +$//' || true)
    fail "kpex failed on $cell (exit $status): ${reason:-no message}, see $log"
fi

shopt -s nullglob
databases=("$run"/out/*__"$cell"/"$cell".lvsdb.gz)
netlists=("$run"/out/*__"$cell"/"$cell"_k25d_pex_netlist.spice)
shopt -u nullglob
(( ${#databases[@]} == 1 )) || fail "kpex wrote no LVS database for $cell, see $log"
(( ${#netlists[@]} == 1 )) || fail "kpex wrote no netlist for $cell, see $log"
database=${databases[0]}
netlist=${netlists[0]}

# The schematic is compared, so a layout that differs must not go on.
grep -q "Netlists match" "$log" || fail "kpex's LVS does not match $cell to $schematic, see $log"

warnings=$(grep -cE '^\[[0-9:]+\] +WARNING' "$log" || true)
(( warnings == 0 )) || echo "kpex.sh: $warnings kpex warnings for $cell, see $log" >&2

# ----------------------------------------------------------------------
# Diode segments named by position
# ----------------------------------------------------------------------

"$python" "$root/tools/pex_names.py" "$database" "$netlist" "$schematic" "$cell" "$output" \
    || fail "cannot name the devices of $cell"
echo "kpex.sh: wrote $output (kpex ${seconds} s)"

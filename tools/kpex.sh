#!/usr/bin/env bash
# ----------------------------------------------------------------------
# kpex.sh  wiring capacitance of a cell by klayout-pex 2.5D
# ----------------------------------------------------------------------
set -euo pipefail

usage="usage: kpex.sh GDS CELL OUTPUT.spice"

KPEX_VENV=${KPEX_VENV:-${HOME:?HOME is not set}/.local/share/ciopadslice/kpex}
KPEX_VERSION=0.6.12
PINS=(PAD VDD VSS)
SUBSTRATE=VSUBS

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

(( $# == 3 )) || usage_error "expected 3 arguments, got $#"
gds=$1
cell=$2
output=$3

[[ $cell =~ ^[A-Za-z_][A-Za-z0-9_]*$ ]] || usage_error "bad cell name \"$cell\""
[[ -n $output && ! -d $output ]] || usage_error "bad output file \"$output\""

# A failed run must leave no result behind.
rm -f "$output"

[[ -x $kpex ]] || fail "missing tool: kpex (expected $kpex, run tools/install.sh)"
kpex=$(cd "$(dirname "$kpex")" && pwd)/kpex
version=$("$kpex" --version 2>&1) || fail "kpex does not answer --version: $version"
[[ $version == "kpex $KPEX_VERSION" ]] \
    || fail "kpex $KPEX_VERSION wanted, $kpex says \"$version\""

[[ -f $gds ]] || fail "missing GDS: $gds"
[[ -s $gds ]] || fail "empty GDS: $gds"
gds=$(cd "$(dirname "$gds")" && pwd)/$(basename "$gds")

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
    --mode CC \
    --gds "$gds" \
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
tables=("$run"/out/*__"$cell"/"$cell"_k25d_pex_netlist.csv)
netlists=("$run"/out/*__"$cell"/"$cell"_k25d_pex_netlist.spice)
shopt -u nullglob
(( ${#tables[@]} == 1 )) || fail "kpex wrote no capacitance table for $cell, see $log"
(( ${#netlists[@]} == 1 )) || fail "kpex wrote no netlist for $cell, see $log"
table=${tables[0]}
netlist=${netlists[0]}

warnings=$(grep -cE '^\[[0-9:]+\] +WARNING' "$log" || true)
(( warnings == 0 )) || echo "kpex.sh: $warnings kpex warnings for $cell, see $log" >&2

# ----------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------

# The pins are the ports kpex named from the layout labels.
ports=$(awk -v cell="$cell" '
    { sub(/\r$/, "") }
    found && /^\+/ { sub(/^\+/, ""); line = line " " $0; next }
    found { exit }
    toupper($1) == ".SUBCKT" && $2 == cell { found = 1; line = $0 }
    END {
        if (!found) exit 1
        n = split(line, word, /[ \t]+/)
        for (i = 3; i <= n; i++) if (word[i] != "" && word[i] !~ /=/) print word[i]
    }' "$netlist") || fail "no .subckt $cell in $netlist"
[[ -n $ports ]] || fail "kpex found no pin labels in $cell, see $log"

order=()
for pin in "${PINS[@]}"; do
    if grep -qxF "$pin" <<< "$ports"; then
        order+=("$pin")
    fi
done
while read -r port; do
    if [[ " ${order[*]} " != *" $port "* ]]; then
        order+=("$port")
    fi
done <<< "$ports"

# ----------------------------------------------------------------------
# Capacitance table
# ----------------------------------------------------------------------

# kpex gives one total per net pair in fF, rounded to 1 aF. The pairs are
# summed anyway, in either order, and pairs that round to zero are left out.
body=$(mktemp "$run/body.XXXXXX")
awk -F';' -v order="${order[*]}" -v substrate="$SUBSTRATE" -v table="$table" '
    function bad(message) {
        printf "kpex.sh: %s:%d: %s\n", table, NR, message > "/dev/stderr"
        failed = 1
        exit 1
    }
    function rank(net) {
        if (net in index_of) return index_of[net]
        if (net == substrate) return 1000000
        return 2000000
    }
    BEGIN {
        count = split(order, ports, " ")
        for (i = 1; i <= count; i++) index_of[ports[i]] = i
    }
    { sub(/\r$/, "") }
    NR == 1 {
        if ($0 !~ /^Device;Net1;Net2;Capacitance \[fF\];/) bad("unknown header \"" $0 "\"")
        next
    }
    /^[ \t]*$/ { next }
    {
        if (NF != 5 || $1 !~ /^C[0-9]+$/ || $5 != "") bad("not a capacitor row \"" $0 "\"")
        if ($2 !~ /^[^ \t]+$/ || $3 !~ /^[^ \t]+$/) bad("bad net name in \"" $0 "\"")
        if ($2 == $3) bad("capacitor from a net to itself in \"" $0 "\"")
        if ($4 !~ /^[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$/) bad("bad capacitance \"" $4 "\"")
        first = $2; second = $3
        if (rank(second) < rank(first) || (rank(second) == rank(first) && second < first)) {
            first = $3; second = $2
        }
        key = first SUBSEP second
        if (!(key in total)) pairs[++pair_count] = key
        total[key] += $4
        if (!(first in index_of) && first != substrate) inner[first] = 1
        if (!(second in index_of) && second != substrate) inner[second] = 1
        rows++
    }
    END {
        if (failed) exit 1
        if (NR == 0) bad("empty table")
        if (rows == 0) bad("no capacitor rows")
        for (name in inner) {
            printf "kpex.sh: net %s is not a pin of the cell\n", name > "/dev/stderr"
        }
        written = 0
        for (i = 1; i <= pair_count; i++) {
            if (total[pairs[i]] <= 0) continue
            split(pairs[i], net, SUBSEP)
            printf "%d %d %s %s %.6g\n", rank(net[1]), rank(net[2]), net[1], net[2], total[pairs[i]] * 1e-15
            written++
        }
        if (written == 0) bad("every capacitance is zero")
    }' "$table" > "$body" || { rm -f "$body"; fail "cannot use the kpex table of $cell"; }

# ----------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------

nodes=("${order[@]}")
if awk -v substrate="$SUBSTRATE" '$3 == substrate || $4 == substrate { found = 1 } END { exit !found }' "$body"; then
    nodes+=("$SUBSTRATE")
fi

partial=$output.partial
{
    echo "* $cell, extracted by klayout-pex 2.5D"
    echo ".subckt $cell ${nodes[*]}"
    LC_ALL=C sort -k1,1n -k2,2n -k3,3 -k4,4 "$body" | awk '{ printf "C%d %s %s %s\n", NR, $3, $4, $5 }'
    echo ".ends $cell"
} > "$partial"
rm -f "$body"
mv "$partial" "$output"

echo "kpex.sh: wrote $output ($(grep -c '^C' "$output") capacitors, kpex ${seconds} s)"

#!/usr/bin/env bash
# ----------------------------------------------------------------------
# side_by_side.sh  run commands at once, print each output in order
# ----------------------------------------------------------------------
set -u

usage="usage: side_by_side.sh NAME=COMMAND ..."
folder=${SIDE_BY_SIDE_DIR:-build/log/side_by_side}

(( $# > 0 )) || { echo "$usage" >&2; exit 2; }
for item in "$@"; do
    name=${item%%=*}
    if [[ $name == "$item" || ! $name =~ ^[A-Za-z0-9_.-]+$ || -z ${item#*=} ]]; then
        echo "side_by_side.sh: '$item' is not NAME=COMMAND" >&2
        echo "$usage" >&2
        exit 2
    fi
done
mkdir -p "$folder"

names=()
pids=()
shown=0

# A stop from outside (the CI time limit) still prints what each command
# wrote so far, then ends the commands.
stop() {
    local index
    for (( index = shown; index < ${#names[@]}; index++ )); do
        cat "$folder/${names[$index]}.out"
        echo "side_by_side.sh: ${names[$index]} stopped at $SECONDS s"
    done
    for index in "${!pids[@]}"; do
        pkill -TERM -P "${pids[$index]}" 2>/dev/null
        kill "${pids[$index]}" 2>/dev/null
    done
    exit 124
}
trap stop TERM INT

# ----------------------------------------------------------------------
# Start every command
# ----------------------------------------------------------------------

for item in "$@"; do
    name=${item%%=*}
    rm -f "$folder/$name.out" "$folder/$name.end"
    (
        bash -c "${item#*=}" > "$folder/$name.out" 2>&1 < /dev/null
        code=$?
        echo "$SECONDS" > "$folder/$name.end"
        exit $code
    ) &
    names+=("$name")
    pids+=($!)
done

# ----------------------------------------------------------------------
# Outputs in the order given
# ----------------------------------------------------------------------

status=0
for index in "${!names[@]}"; do
    code=0
    wait "${pids[$index]}" || code=$?
    cat "$folder/${names[$index]}.out"
    echo "side_by_side.sh: ${names[$index]} ended with status $code at $(cat "$folder/${names[$index]}.end") s"
    shown=$(( index + 1 ))
    (( code == 0 )) || status=1
done
exit $status

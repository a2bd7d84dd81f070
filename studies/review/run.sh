#!/usr/bin/env bash
# -----------------------------------------------------------------------------
# run.sh                         Runs the review case decks at their corners
# -----------------------------------------------------------------------------
set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
out=$root/build/studies/review
: "${PDK_ROOT:?PDK_ROOT must name the folder that holds sky130A}"
library=$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice

# deck               corner   process  vdd   temperature
runs="
replica_polarity     tt       tt       1.80  27
replica_polarity     ss_hot   ss       1.62  85
replica_polarity     ff_cold  ff       1.98  -40
mean_photocurrent    tt       tt       1.80  27
mean_photocurrent    ff_hot   ff       1.62  85
"

# =============================================================================
# Run folders
# =============================================================================

prepare() {
    local deck=$1 corner=$2 process=$3 vdd=$4 temperature=$5
    local folder=$out/${deck}_$corner
    rm -rf "$folder"
    mkdir -p "$folder"
    cp "$here/$deck.sp" "$folder/"
    printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > "$folder/.spiceinit"
    {
        printf '.lib "%s" %s\n' "$library" "$process"
        printf '.temp %s\n' "$temperature"
        printf '.param vsupply = %s\n' "$vdd"
    } > "$folder/corner.spice"
}

# =============================================================================
# Runs
# =============================================================================

mkdir -p "$out"
summary=$out/review_summary.txt
: > "$summary"

# One ngspice process at a time, each on one thread.
while read -r deck corner process vdd temperature; do
    [ -n "$deck" ] || continue
    prepare "$deck" "$corner" "$process" "$vdd" "$temperature"
    folder=$out/${deck}_$corner
    echo "$deck at $corner"
    (cd "$folder" && ngspice -b "$deck.sp" > "$deck.log" 2>&1) || {
        echo "ngspice failed, see $folder/$deck.log" >&2
        exit 1
    }
    if grep -q -i -E '^error|no such|not available' "$folder/$deck.log"; then
        echo "ngspice reported errors, see $folder/$deck.log" >&2
        exit 1
    fi
    {
        echo "[$deck $corner]"
        grep -E '^[a-z_]+ = ' "$folder/$deck.log"
        echo
    } >> "$summary"
done <<< "$runs"

cat "$summary"

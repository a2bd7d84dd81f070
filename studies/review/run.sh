#!/usr/bin/env bash
# -----------------------------------------------------------------------------
# run.sh                         Runs the review case decks at their corners
# -----------------------------------------------------------------------------
set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
out=$root/build/studies/review
source "$here/../corner.sh"

# deck               corner   process  vdd   temperature
runs="
replica_polarity     tt       tt       1.80  27
replica_polarity     ss_hot   ss       1.62  85
replica_polarity     ff_cold  ff       1.98  -40
mean_photocurrent    tt       tt       1.80  27
mean_photocurrent    ff_hot   ff       1.62  85
"

# =============================================================================
# Runs
# =============================================================================

mkdir -p "$out"
summary=$out/review_summary.txt
: > "$summary"

# One ngspice process at a time, each on one thread.
while read -r deck corner process vdd temperature; do
    [ -n "$deck" ] || continue
    prepare_run "$deck" "$corner" "$process" "$vdd" "$temperature"
    run_deck "$deck" "$corner"
    folder=$out/${deck}_$corner
    {
        echo "[$deck $corner]"
        grep -E '^[a-z_]+ = ' "$folder/$deck.log"
        echo
    } >> "$summary"
done <<< "$runs"

cat "$summary"

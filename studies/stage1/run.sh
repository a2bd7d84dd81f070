#!/usr/bin/env bash
# -----------------------------------------------------------------------------
# run.sh                         Runs the stage 1 sweep and stage decks
# -----------------------------------------------------------------------------
set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
out=$root/build/studies/stage1
: "${PDK_ROOT:?PDK_ROOT must name the folder that holds sky130A}"
library=$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice

# corner    process  vdd   temperature
corners="
tt          tt       1.80  27
ss_hot      ss       1.62  85
ff_cold     ff       1.98  -40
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
    [ "$deck" = stage ] || return 0
    python3 - "$root/design/rx_frontend.sizes.toml" > "$folder/sizes.spice" <<'PYTHON'
import sys, tomllib
with open(sys.argv[1], "rb") as handle:
    stage = tomllib.load(handle)["tia_stage1"]
for device in ("pair", "tail", "load"):
    for key in ("w", "l", "nf"):
        print(f".param {device}_{key} = {stage[device][key]}")
PYTHON
}

# =============================================================================
# Runs
# =============================================================================

# One ngspice process at a time, each on one thread.
while read -r corner process vdd temperature; do
    [ -n "$corner" ] || continue
    for deck in sweep stage; do
        prepare "$deck" "$corner" "$process" "$vdd" "$temperature"
        folder=$out/${deck}_$corner
        echo "$deck at $corner"
        (cd "$folder" && ngspice -b "$deck.sp" > "$deck.log" 2>&1) || {
            echo "ngspice failed, see $folder/$deck.log" >&2
            exit 1
        }
        if grep -q '^Error' "$folder/$deck.log"; then
            echo "ngspice reported errors, see $folder/$deck.log" >&2
            exit 1
        fi
    done
    python3 "$here/sweep_tables.py" "$out/sweep_$corner"
done <<< "$corners"

python3 "$here/stage_summary.py" "$out"
cat "$out/stage_summary.txt"

#!/usr/bin/env bash
# -----------------------------------------------------------------------------
# run.sh                         Runs the stage 1 sweep and stage decks
# -----------------------------------------------------------------------------
set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
out=$root/build/studies/stage1
source "$here/../corner.sh"

# corner    process  vdd   temperature
corners="
tt          tt       1.80  27
ss_hot      ss       1.62  85
ff_cold     ff       1.98  -40
"

# =============================================================================
# Run folders
# =============================================================================

# stage.sp also reads the sizes of the sizes file
prepare() {
    local deck=$1 corner=$2
    prepare_run "$@"
    local folder=$out/${deck}_$corner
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
        run_deck "$deck" "$corner"
    done
    python3 "$here/sweep_tables.py" "$out/sweep_$corner"
done <<< "$corners"

python3 "$here/stage_summary.py" "$out"
cat "$out/stage_summary.txt"

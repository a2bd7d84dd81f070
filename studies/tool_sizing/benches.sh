#!/usr/bin/env bash
# -----------------------------------------------------------------------------
# benches.sh                     Bench runs behind the model comparison
# -----------------------------------------------------------------------------
set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
out=${1:?usage: benches.sh OUTPUT_FOLDER}
config=signoff/rx_frontend.toml
mkdir -p "$out"
out=$(cd "$out" && pwd)
source "$here/../corner.sh"

binding="tt ss_hot ff_cold"
crossing="ss_cold ff_hot ss_rc_low ff_rc_high sf fs"

# =============================================================================
# Runs
# =============================================================================

: > "$out/times.txt"
for corner in $binding $crossing; do
    sim_bench frontend "$corner" 0
    sim_bench loop     "$corner" 0
    sim_bench settle   "$corner" 0
    sim_bench dac      "$corner" 0
done
for corner in $binding; do
    sim_bench frontend "$corner" 20
    sim_bench loop     "$corner" 20
    sim_bench settle   "$corner" 20
    sim_bench dac      "$corner" 20
done

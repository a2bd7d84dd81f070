#!/usr/bin/env bash
# -----------------------------------------------------------------------------
# benches.sh                     Sign-off bench runs behind the core sizing note
# -----------------------------------------------------------------------------
set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
out=$root/build/studies/closed_loop/signoff
config=signoff/rx_frontend.toml
source "$here/../corner.sh"

binding="tt ss_hot ff_cold"
crossing="ss_cold ff_hot ss_rc_low ff_rc_high sf fs"

# =============================================================================
# Runs
# =============================================================================

mkdir -p "$out"
: > "$out/times.txt"

# mismatch at the binding corners, settle has no samples
for corner in $binding; do
    sim_bench frontend "$corner" 20
    sim_bench loop     "$corner" 20
    sim_bench dac      "$corner" 20
    sim_bench settle   "$corner" 0
done

# nominal at every corner
for corner in $binding $crossing; do
    sim_bench frontend "$corner" 0
    sim_bench loop     "$corner" 0
    sim_bench dac      "$corner" 0
    [[ " $binding " == *" $corner "* ]] || sim_bench settle "$corner" 0
done

# mismatch at the crossing corners, beyond the nominal runs of the plan
for corner in $crossing; do
    sim_bench frontend "$corner" 20
    sim_bench loop     "$corner" 20
    sim_bench dac      "$corner" 20
done

python3 "$here/bench_summary.py" "$out"

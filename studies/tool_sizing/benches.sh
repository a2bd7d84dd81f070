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

binding="tt ss_hot ff_cold"
crossing="ss_cold ff_hot ss_rc_low ff_rc_high sf fs"

# =============================================================================
# One bench run
# =============================================================================

# signoff sim reuses one folder a bench, so each run is copied out before the
# next one overwrites it. A missed row also exits non-zero, so only a run
# that did not finish stops the script.
sim() {
    local bench=$1 corner=$2 samples=$3
    local name=${bench}_${corner}_${samples}
    local start end
    start=$(date +%s.%N)
    (cd "$root" && signoff sim "$config" "$bench" --corner "$corner" --schematic --samples "$samples") \
        > "$out/$name.log" 2>&1 || grep -q '^Not a sign-off' "$out/$name.log" || {
        echo "signoff sim $bench at $corner failed, see $out/$name.log" >&2
        exit 1
    }
    end=$(date +%s.%N)
    rm -rf "${out:?}/$name"
    cp -r "$root/build/signoff/rx_frontend.sim.$bench" "$out/$name"
    printf '%-24s %6.1f s\n' "$name" "$(echo "$end - $start" | bc)" | tee -a "$out/times.txt"
}

# =============================================================================
# Runs
# =============================================================================

: > "$out/times.txt"
for corner in $binding $crossing; do
    sim frontend "$corner" 0
    sim loop     "$corner" 0
    sim settle   "$corner" 0
done
for corner in $binding; do
    sim frontend "$corner" 20
    sim loop     "$corner" 20
    sim settle   "$corner" 20
done

#!/usr/bin/env bash
# -----------------------------------------------------------------------------
# run.sh                         Datasheet figures against sign-off at tt
# -----------------------------------------------------------------------------
set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
out=$root/build/studies/datasheet
config=signoff/rx_frontend.toml
source "$here/../corner.sh"

for needed in build/netlist/rx_frontend.spice build/bench/params.spice build/bench/codes.inc \
              build/bench/frequencies.inc build/venv/bin/python; do
    [ -e "$root/$needed" ] || { echo "run.sh: $needed is missing, run make views" >&2; exit 1; }
done
[ -e "$root/build/datasheet/corners/tt.spice" ] || {
    echo "run.sh: build/datasheet/corners/tt.spice is missing, run make datasheet" >&2; exit 1; }

# sim_bench calls signoff sim without -j, which spreads the samples over
# every core, so each call is held to two.
signoff() { command signoff "$@" -j 2; }

# =============================================================================
# Sign-off runs at tt
# =============================================================================

mkdir -p "$out"
: > "$out/times.txt"

for bench in frontend loop dac settle; do
    sim_bench "$bench" tt 0
done
for bench in frontend loop dac; do
    sim_bench "$bench" tt 20
done

# =============================================================================
# Supply ripple transient at tt
# =============================================================================

# The deck includes the corner, netlist and parameter files by paths
# relative to its run folder.
deck=supply_rejection
folder=$out/${deck}_tt
rm -rf "$folder"
mkdir -p "$folder"
cp "$here/$deck.sp" "$folder/"
printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > "$folder/.spiceinit"
start=$(date +%s.%N)
run_deck "$deck" tt
end=$(date +%s.%N)
printf '%-24s %6.1f s\n' "${deck}_tt" "$(echo "$end - $start" | bc)" | tee -a "$out/times.txt"

# =============================================================================
# Comparison with the datasheet's CACE run
# =============================================================================

# The report is written even where a point does not agree, and the status
# is passed on.
"$root/build/venv/bin/python" "$here/agreement.py" "$out" "$@"

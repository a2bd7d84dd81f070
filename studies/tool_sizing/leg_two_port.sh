#!/usr/bin/env bash
# -----------------------------------------------------------------------------
# leg_two_port.sh                Runs behind the feedback leg two-port comparison
# -----------------------------------------------------------------------------
set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
out=${1:-$root/build/studies/leg_two_port}
config=signoff/rx_frontend.toml
mkdir -p "$out"
out=$(cd "$out" && pwd)
source "$here/../corner.sh"

# leg pfet slopes against the table
prepare_run leg_pfet tt tt 1.80 27
run_deck leg_pfet tt
grep -E '^(i_leg_ua|gds_us|minus_gm_us|gds0_us) = ' "$out/leg_pfet_tt/leg_pfet.log" > "$out/leg_pfet.txt" || true
[ "$(wc -l < "$out/leg_pfet.txt")" -eq 4 ] || {
    echo "leg_pfet printed $(wc -l < "$out/leg_pfet.txt") of its 4 figures, see $out/leg_pfet_tt/leg_pfet.log" >&2
    exit 1
}
cat "$out/leg_pfet.txt"

# Frontend runs, each in its own folder, so that another run of the same
# bench cannot overwrite it. A missed row also exits non-zero, so only a
# run that did not finish stops the script.
for corner in tt ss_hot; do
    name=frontend_${corner}_0
    rm -rf "${out:?}/$name"
    (cd "$root" && signoff sim "$config" frontend --corner "$corner" --schematic --samples 0 --out "$out/$name") \
        > "$out/$name.log" 2>&1 || grep -q '^Not a sign-off' "$out/$name.log" || {
        echo "signoff sim frontend at $corner failed, see $out/$name.log" >&2
        exit 1
    }
done

"$root/build/venv/bin/python" "$here/leg_two_port.py" "$out" | tee "$out/leg_two_port.txt"

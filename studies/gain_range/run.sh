#!/usr/bin/env bash
# -----------------------------------------------------------------------------
# run.sh                         Gain range study: reference, spread, attempts
# -----------------------------------------------------------------------------
# The attempts take about an hour each on eight shared cores. Give attempt
# names to run only those, or "none" to run only the reference and spread.
set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
out=$root/build/studies/gain_range
python=$root/build/venv/bin/python
attempts=${*:-present constant_gm half_constant_gm switched}

# =============================================================================
# Constant-gm reference and core gain spread
# =============================================================================

cd "$root"
"$here/constant_gm.sh"
mkdir -p "$out"
"$python" "$here/spread.py" | tee "$out/spread.txt"

# =============================================================================
# Attempts, each a bisection of the zt_max_code limit from 66 dBOhm
# =============================================================================

for attempt in $attempts; do
    [ "$attempt" = none ] && continue
    mkdir -p "$out/$attempt"
    "$python" "$here/attempts.py" "$attempt" 66 --report "$out/$attempt/reach.md" | tee "$out/$attempt/run.txt"
    cp "$out/$attempt/reach.md" "$here/reach_$attempt.md"
done

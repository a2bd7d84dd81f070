#!/usr/bin/env bash
# -----------------------------------------------------------------------------
# constant_gm.sh                 Runs the constant-gm reference at every corner
# -----------------------------------------------------------------------------
set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
out=$root/build/studies/gain_range
python=$root/build/venv/bin/python
source "$here/../corner.sh"

csv=$out/constant_gm.csv
summary=$out/constant_gm_summary.txt
figures="i_ref_ua i_m2_ua supply_ua r_ohm gm_m1_us gm_r v_pgate i_tran_ua start_ratio t_settle"

# =============================================================================
# Corners
# =============================================================================

# name process vdd temperature res, with res "typical" where a corner has none
corners=$(python3 - "$root/signoff/rx_frontend.limits.toml" <<'PYTHON'
import sys, tomllib
with open(sys.argv[1], "rb") as handle:
    limits = tomllib.load(handle)
for corner in limits["corner"]:
    print(corner["name"], corner["process"], f'{corner["vdd"]:.2f}', corner["temp"], corner.get("res", "typical"))
PYTHON
)

# Sign-off swaps the res and cap files of the process section for those of
# the corner, because the kit pairs its passive corners with tt fets only.
# millrace.passives builds its tables with the same swap, so its cards are
# used here. The deck holds no capacitor, so only the res corner is passed.
passive_corner() {
    local folder=$1 process=$2 res=$3
    [ "$res" = typical ] && return 0
    {
        (cd "$root" && "$python" -c \
            'import sys; from millrace.passives import models; print("\n".join(models(*sys.argv[1:])))' \
            "$library" "$process" "$res")
        grep -v '^\.lib ' "$folder/corner.spice"
    } > "$folder/corner.spice.new"
    mv "$folder/corner.spice.new" "$folder/corner.spice"
}

# =============================================================================
# Runs
# =============================================================================

mkdir -p "$out"
{
    echo "# written by studies/gain_range/constant_gm.sh"
    echo "corner,i_ref_ua,supply_ua"
} > "$csv"
{
    printf '%-12s' corner
    printf ' %12s' $figures
    echo
} > "$summary"

# One ngspice process at a time, each on one thread.
while read -r corner process vdd temperature res; do
    prepare_run constant_gm "$corner" "$process" "$vdd" "$temperature"
    folder=$out/constant_gm_$corner
    passive_corner "$folder" "$process" "$res"
    run_deck constant_gm "$corner"

    declare -A value=()
    for name in $figures; do
        value[$name]=$(sed -n -E "s/^$name +=  *([-+0-9.eE]+).*/\1/p" "$folder/constant_gm.log" | tail -n 1)
        [ -n "${value[$name]}" ] || {
            echo "constant_gm printed no $name at $corner, see $folder/constant_gm.log" >&2
            exit 1
        }
    done

    # The ramp starts in the zero-current state, so a reference that ends
    # away from its operating point did not start.
    if ! awk -v ratio="${value[start_ratio]}" 'BEGIN { exit !(ratio > 0.99 && ratio < 1.01) }'; then
        echo "constant_gm did not start at $corner (end of ramp over operating point ${value[start_ratio]})" >&2
        exit 1
    fi

    awk -v corner="$corner" -v ref="${value[i_ref_ua]}" -v supply="${value[supply_ua]}" \
        'BEGIN { printf "%s,%.4f,%.4f\n", corner, ref, supply }' >> "$csv"
    {
        printf '%-12s' "$corner"
        for name in $figures; do
            printf ' %12.5g' "${value[$name]}"
        done
        echo
    } >> "$summary"
    unset value
done <<< "$corners"

cp "$csv" "$here/constant_gm.csv"
cat "$summary"

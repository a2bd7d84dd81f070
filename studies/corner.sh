# -----------------------------------------------------------------------------
# corner.sh                      Run folders and runs for study decks
# -----------------------------------------------------------------------------
# Sourced by the study scripts, which set 'here' (the deck folder) and 'out',
# and for sim_bench also 'root' and 'config'.

: "${PDK_ROOT:?PDK_ROOT must name the folder that holds sky130A}"
library=$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice

# prepare_run DECK CORNER PROCESS VDD TEMPERATURE: fresh folder with corner.spice
prepare_run() {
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
}

# run_deck DECK CORNER: ngspice in the prepared folder, failing on any error
run_deck() {
    local deck=$1 corner=$2
    local folder=$out/${deck}_$corner
    echo "$deck at $corner"
    (cd "$folder" && ngspice -b "$deck.sp" > "$deck.log" 2>&1) || {
        echo "ngspice failed, see $folder/$deck.log" >&2
        exit 1
    }
    if grep -q -i -E '^error|no such|not available' "$folder/$deck.log"; then
        echo "ngspice reported errors, see $folder/$deck.log" >&2
        exit 1
    fi
}

# sim_bench BENCH CORNER SAMPLES: one signoff sim run, copied out to $out.
# signoff sim reuses one folder a bench, so each run is copied out before the
# next one overwrites it. A missed row also exits non-zero, so a non-zero
# exit stops the script only where a run failed. signoff sim prints its
# closing "Not a sign-off" line after a failed run too, so the failure is
# read from the run lines (BENCH CORNER: ngspice: ...).
sim_bench() {
    local bench=$1 corner=$2 samples=$3
    local name=${bench}_${corner}_${samples}
    local start end status=0
    start=$(date +%s.%N)
    (cd "$root" && signoff sim "$config" "$bench" --corner "$corner" --schematic --samples "$samples") \
        > "$out/$name.log" 2>&1 || status=$?
    if grep -q ': ngspice:' "$out/$name.log" \
       || { [ "$status" -ne 0 ] && ! grep -q '^Not a sign-off' "$out/$name.log"; }; then
        echo "signoff sim $bench at $corner failed, see $out/$name.log" >&2
        exit 1
    fi
    end=$(date +%s.%N)
    rm -rf "${out:?}/$name"
    cp -r "$root/build/signoff/rx_frontend.sim.$bench" "$out/$name"
    printf '%-24s %6.1f s\n' "$name" "$(echo "$end - $start" | bc)" | tee -a "$out/times.txt"
}

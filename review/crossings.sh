#!/bin/sh
# ---------------------------------------------------------------------------
# crossings.sh  block and row benches at the crossing corners
# ---------------------------------------------------------------------------
# Every bench runs once at each crossing corner of review/crossings.toml,
# two runs at a time. Each run keeps its own folder and log
# under build/review/crossings, and summary.txt lists every figure printed
# and every row verdict.

config=review/crossings.toml
out=build/review/crossings
corners="cross_ff_hot_low cross_ss_cold_high cross_sf_hot_low cross_fs_hot_low
         cross_ff_passives_high cross_ss_passives_low"
blocks="pixel_frame review_vpix_powerup column_load_sweep bias_lines ota_open_loop pga_cds"
rows="frame supply_step settling light_pulse inl gain noise stability"

mkdir -p "$out"

# one run
if [ "${1:-}" = "--one" ]; then
    bench=$2
    corner=$3
    options=""
    if [ "$bench" = gain ]; then
        options="--samples 0"
    fi
    log="$out/$bench.$corner.log"
    signoff sim "$config" "$bench" --corner "$corner" -j 1 $options \
        --out "$out/$bench.$corner" > "$log" 2>&1
    echo "exit $?" >> "$log"
    runlog="$out/$bench.$corner/spec/$bench/$corner/run.log"
    if [ -f "$runlog" ]; then
        grep -E '^[a-z][a-z0-9_]* = ' "$runlog" >> "$log"
    fi
    exit 0
fi

# every bench at every corner, two at a time
for corner in $corners; do
    for bench in $blocks $rows; do
        echo "$bench $corner"
    done
done | xargs -P 2 -n 2 sh "$0" --one

# summary
summary="$out/summary.txt"
: > "$summary"
for corner in $corners; do
    for bench in $blocks $rows; do
        log="$out/$bench.$corner.log"
        echo "== $bench $corner" >> "$summary"
        if [ -f "$log" ]; then
            head -n 1 "$log" >> "$summary"
            grep -E '^[a-z][a-z0-9_]* = |^exit |^row |rror:' "$log" >> "$summary"
        else
            echo "no log" >> "$summary"
        fi
    done
done
echo "crossings: $summary"

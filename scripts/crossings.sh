#!/usr/bin/env bash
# Block benches at the crossings that the corners do not reach: slow and cold, fast and hot at low
# supply, typical at both ends of the temperature range. Each run keeps its own folder under
# build/crossings, and the figures of every run, failures too, are collected in build/crossings/summary.txt.
# BENCHES="ring duty" runs the lines of those benches alone (default: every line).
set -uo pipefail
cd "$(dirname "$0")/.."

config=signoff/goasc.toml
out=build/crossings
jobs=${JOBS:-2}
benches=${BENCHES:-}
mkdir -p "$out"
: > "$out/summary.txt"

# bench  corner  at-options  samples
runs=(
    "ring     ss  temp=-40          0"
    "ring     ff  temp=125,vdd=1.14 0"
    "ring     tt  temp=-40          0"
    "ring     tt  temp=125          0"
    "pfdcp    ss  temp=-40          20"
    "pfdcp    ff  temp=125,vdd=1.14 0"
    "pfdcp    tt  temp=-40          0"
    "pfdcp    tt  temp=125          0"
    "duty     ss  temp=-40          0"
    "duty     ff  temp=125,vdd=1.14 0"
    "duty     tt  temp=-40          0"
    "duty     tt  temp=125          0"
    "divider  ss  temp=-40          0"
    "divider  ff  temp=125,vdd=1.14 0"
    "vwin_offset ss temp=-40        0"
    "vwin_offset ff temp=125,vdd=1.14 0"
)

run_one() {
    local bench=$1 corner=$2 at=$3 samples=$4
    local name="${bench}_${corner}_${at//[=,]/_}_s${samples}"
    local args=(--corner "$corner" --samples "$samples" -j 1 --out "$out/$name")
    local item
    IFS=, read -ra items <<< "$at"
    for item in "${items[@]}"; do
        args+=(--at "$item")
    done
    signoff sim "$config" "$bench" "${args[@]}" > "$out/$name.log" 2>&1
    local status=$?
    {
        echo "== $bench $corner $at samples=$samples exit=$status"
        grep -E "^$bench " "$out/$name.log" || echo "no figures printed"
    } > "$out/$name.summary"
}

# RUNS
running=0
for line in "${runs[@]}"; do
    read -r bench corner at samples <<< "$line"
    if [ -n "$benches" ] && [[ " $benches " != *" $bench "* ]]; then
        continue
    fi
    run_one "$bench" "$corner" "$at" "$samples" &
    running=$((running + 1))
    if [ "$running" -ge "$jobs" ]; then
        wait -n
        running=$((running - 1))
    fi
done
wait

cat "$out"/*.summary > "$out/summary.txt"   # with BENCHES set, earlier runs' summaries stay in
cat "$out/summary.txt"

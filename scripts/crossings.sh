#!/usr/bin/env bash
# Block benches at the crossings that the corners do not reach: slow and cold, fast and hot at low
# supply, typical at both ends of the temperature range, and the passives' corners crossed with the
# process (crossings/goasc_crossings.toml). Each run keeps its own folder under build/crossings, and
# the figures of every run, failures too, are collected in build/crossings/summary.txt.
# BENCHES="ring duty" runs the lines of those benches alone, CORNERS="tt_wcs ss" those of the
# corners named (default: every line). JOBS sets the runs at a time (default 1).
set -uo pipefail
cd "$(dirname "$0")/.."

config=signoff/goasc.toml
crossings=crossings/goasc_crossings.toml
out=build/crossings
jobs=${JOBS:-1}
benches=${BENCHES:-}
corners=${CORNERS:-}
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

# The passives against the process, from the crossings configuration: each corner is named
# PROCESS_SPREAD and runs at the process's own supply and temperature. The model bench's phase
# margin takes the filter's R, C1 and C2 as fitted at the crossing.
spreads=(tt_wcs tt_bcs ss_wcs ss_bcs ff_wcs ff_bcs)
passive_benches=(model pfdcp vwin_offset duty ring cp_enable)
passive_runs=()
for bench in "${passive_benches[@]}"; do
    for corner in "${spreads[@]}"; do
        passive_runs+=("$bench $corner none 0 $crossings")
    done
done

run_one() {
    local bench=$1 corner=$2 at=$3 samples=$4 file=$5
    local name="${bench}_${corner}_${at//[=,]/_}_s${samples}"
    local args=(--corner "$corner" --samples "$samples" -j 1 --out "$out/$name")
    local item
    if [ "$at" != none ]; then
        IFS=, read -ra items <<< "$at"
        for item in "${items[@]}"; do
            args+=(--at "$item")
        done
    fi
    /usr/bin/time -f "%U %S %e" -o "$out/$name.time" signoff sim "$file" "$bench" "${args[@]}" > "$out/$name.log" 2>&1
    local status=$?
    local user system wall
    read -r user system wall < <(tail -n 1 "$out/$name.time")   # time adds a line above on a failed exit
    {
        echo "== $bench $corner $at samples=$samples exit=$status cpu_s=$(echo "$user + $system" | bc) wall_s=$wall"
        grep -E "^($bench |row )" "$out/$name.log" || echo "no figures printed"
    } > "$out/$name.summary"
}

# RUNS
running=0
for line in "${runs[@]/%/ $config}" "${passive_runs[@]}"; do
    read -r bench corner at samples file <<< "$line"
    if [ -n "$benches" ] && [[ " $benches " != *" $bench "* ]]; then
        continue
    fi
    if [ -n "$corners" ] && [[ " $corners " != *" $corner "* ]]; then
        continue
    fi
    run_one "$bench" "$corner" "$at" "$samples" "$file" &
    running=$((running + 1))
    if [ "$running" -ge "$jobs" ]; then
        wait -n
        running=$((running - 1))
    fi
done
wait

cat "$out"/*.summary > "$out/summary.txt"   # with BENCHES set, earlier runs' summaries stay in
cat "$out/summary.txt"

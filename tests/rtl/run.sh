#!/usr/bin/env bash
set -u
cd "$(dirname "$0")/../.."

out=build/rtl/tests
mkdir -p "$out"

# BENCHES AND THEIR SOURCES
declare -A sources=(
    [tb_mash111]="rtl/mash111.sv"
    [tb_spread_triangle]="rtl/spread_triangle.sv"
    [tb_goasc_fb]="rtl/spread_triangle.sv rtl/mash111.sv rtl/modulus_ctrl.sv rtl/goasc_fb.sv"
    [tb_goasc_fb_cosim]="rtl/cosim/goasc_fb_cosim.sv rtl/spread_triangle.sv rtl/mash111.sv rtl/modulus_ctrl.sv rtl/goasc_fb.sv"
    [tb_goasc_regs]="rtl/goasc_regs.sv"
    [tb_band_search]="rtl/band_search.sv"
    [tb_ref_monitor]="rtl/sync_bit.sv rtl/ref_monitor.sv"
    [tb_duty_trim]="rtl/duty_trim.sv"
    [tb_ratio_ramp]="rtl/ratio_ramp.sv rtl/spread_triangle.sv"
    [tb_goasc_ctrl]="$(bash scripts/build_rtl.sh --list)"
)

passed=0
failed=0

for bench in tb_mash111 tb_spread_triangle tb_goasc_fb tb_goasc_fb_cosim \
             tb_goasc_regs tb_band_search tb_ref_monitor tb_duty_trim tb_ratio_ramp tb_goasc_ctrl; do
    log="$out/$bench.log"

    # A bench that does not build, crashes or leaves no summary counts as one failure
    if ! iverilog -g2012 -Wall -Wno-timescale -I tests/rtl -o "$out/$bench.vvp" ${sources[$bench]} "tests/rtl/$bench.sv" >"$log" 2>&1; then
        echo "$bench: compile failed"
        cat "$log"
        failed=$((failed + 1))
        continue
    fi
    vvp -n "$out/$bench.vvp" >>"$log" 2>&1
    status=$?
    cat "$log"

    summary=$(tail -n 1 "$log")
    if [[ $status -ne 0 || ! $summary =~ ^([0-9]+)\ passed,\ ([0-9]+)\ failed$ ]]; then
        echo "$bench: no summary (exit $status)"
        failed=$((failed + 1))
    elif [[ ${BASH_REMATCH[1]} -eq 0 ]]; then
        echo "$bench: no check ran"
        failed=$((failed + 1))
    else
        passed=$((passed + BASH_REMATCH[1]))
        failed=$((failed + BASH_REMATCH[2]))
    fi
done

echo "$passed passed, $failed failed"
[[ $failed -eq 0 ]]

#!/usr/bin/env bash
# FLOW_KEEP=1 reuses the flow's stages that are up to date, while working on the scripts after it.
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD

export TMPDIR=/tmp
cores=3                                     # at most three cores for the whole run

work=$root/build/flow
results=$work/results/ihp-sg13g2/goasc_ctrl/base
logs=$work/logs/ihp-sg13g2/goasc_ctrl/base
reports=$work/reports/ihp-sg13g2/goasc_ctrl/base
out=$work/judged
lib=${FLOW_HOME:-}/platforms/ihp-sg13g2/lib
cells=${PDK_ROOT:-}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog

fail() {
    echo "flow: $*" >&2
    exit 1
}

# CPU seconds (user and system) of this shell's finished children so far. 'times' must run in
# this shell, not in a command substitution's subshell.
children_cpu() {
    times >"$work/times.txt"
    awk 'NR == 2 { split($1, u, /[ms]/); split($2, s, /[ms]/)
                   printf "%.1f", u[1] * 60 + u[2] + s[1] * 60 + s[2] }' "$work/times.txt"
}

# CPU seconds that the flow's stage logs record (ORFS times each stage)
flow_cpu() {
    cat "$logs"/[1-6]_*.log 2>/dev/null | awk '/^Elapsed time: .*CPU time: user/ {
        for (i = 1; i <= NF; i++) { if ($i == "user") cpu += $(i + 1); if ($i == "sys") cpu += $(i + 1) } }
        END { printf "%.1f", cpu }'
}

# TOOLS
[[ -n ${FLOW_HOME:-} && -f $FLOW_HOME/Makefile ]] || fail "FLOW_HOME does not hold OpenROAD-flow-scripts"
[[ -d $cells ]] || fail "no standard-cell Verilog under $cells"
for tool in make openroad yosys sta iverilog vvp python3; do
    command -v "$tool" >/dev/null || fail "$tool not found"
done

# FLOW
# A fresh run unless FLOW_KEEP is set: ORFS does not rebuild a stage when only a setting moved.
[[ ${FLOW_KEEP:-0} == 1 ]] || rm -rf "$work"
mkdir -p "$work" "$out"
unset GOASC_CORNER SDC_FILE
echo "flow: OpenROAD flow, log in build/flow/make.log" >&2
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES=$cores finish >"$work/make.log" 2>&1 \
    || { tail -n 20 "$work/make.log" >&2; fail "the flow stopped (build/flow/make.log)"; }
for file in 6_final.v 6_final.spef 6_final.odb; do
    [[ -s $results/$file ]] || fail "the flow left no $file"
done
children_cpu >"$work/after_flow.txt"

# TIMING, ONE CORNER A SESSION
for corner in slow fast; do
    case $corner in
        slow) liberty=$lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) liberty=$lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    echo "flow: timing at the $corner corner" >&2
    GOASC_CORNER=$corner GOASC_LIB=$liberty GOASC_RESULTS=$results GOASC_REPORT=$out/sta_$corner.rpt \
        sta -no_splash -exit flow/sta.tcl >"$out/sta_$corner.log" 2>&1 \
        || { tail -n 20 "$out/sta_$corner.log" >&2; fail "OpenSTA failed at the $corner corner"; }
done

# POWER
echo "flow: gate-level run for the power" >&2
python3 flow/gl_models.py "$cells/sg13g2_stdcell.v" "$out/sg13g2_stdcell_run.v"
iverilog -g2012 -Wno-timescale -s tb_power -o "$out/tb_power.vvp" flow/tb_power.sv \
    "$results/6_final.v" "$out/sg13g2_stdcell_run.v" "$cells/sg13g2_udp.v" >"$out/iverilog.log" 2>&1 \
    || { tail -n 20 "$out/iverilog.log" >&2; fail "iverilog failed on the routed netlist"; }
vvp -n "$out/tb_power.vvp" +vcd="$out/power.vcd" >"$out/vvp.log" 2>&1 \
    || { tail -n 20 "$out/vvp.log" >&2; fail "the gate-level run failed"; }
grep '^tb_power: locked' "$out/vvp.log" >&2 || fail "the gate-level run did not report its window"
# The hierarchical netlist names some operator instances 'a.b\ALU_...', and Icarus writes the
# backslash as it is; OpenSTA's VCD reader takes a backslash as an escape, so the scopes get it
# doubled, or those instances' pins would keep no activity.
sed -i '/^\$scope/ s/\\/\\\\/g' "$out/power.vcd"
GOASC_LIB=$lib/sg13g2_stdcell_typ_1p20V_25C.lib GOASC_RESULTS=$results GOASC_VCD=$out/power.vcd \
    sta -no_splash -exit flow/power.tcl >"$out/power.rpt" 2>&1 \
    || { tail -n 20 "$out/power.rpt" >&2; fail "OpenSTA's power report failed"; }
rm -f "$out/power.vcd"

# FIGURES
# CPU time: the flow's stages as their logs record it (also when FLOW_KEEP reused them), and
# everything after the flow (OpenSTA, Icarus) as this shell counts its children.
children_cpu >"$work/at_end.txt"
cpu_s=$(awk -v flow="$(flow_cpu)" -v end="$(cat "$work/at_end.txt")" -v start="$(cat "$work/after_flow.txt")" \
    'BEGIN { printf "%.1f", flow + end - start }')
echo "flow: CPU $cpu_s s, of which the flow's stages $(flow_cpu) s" >&2
python3 scripts/flow_figures.py \
    --drc "$reports/5_route_drc.rpt" \
    --route-log "$logs/5_2_route.log" \
    --final-log "$logs/6_report.log" \
    --sta-slow "$out/sta_slow.rpt" \
    --sta-fast "$out/sta_fast.rpt" \
    --power "$out/power.rpt" \
    --cpu-s "$cpu_s"

#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

ratio=20.0
spread=1
integer_mode=0
log_file=modulus.log
output=build/rtl/goasc_fb_cosim.vvp

# Sources of goasc_ctrl, leaves first
sources=(
    rtl/reset_sync.sv rtl/sync_bit.sv
    rtl/spread_triangle.sv rtl/mash111.sv rtl/modulus_ctrl.sv rtl/goasc_fb.sv
    rtl/clock_gate.sv rtl/freq_counter.sv rtl/band_search.sv rtl/lock_detector.sv rtl/duty_trim.sv
    rtl/ref_monitor.sv rtl/ratio_cdc.sv rtl/ratio_ramp.sv
    rtl/goasc_regs.sv rtl/goasc_sequencer.sv rtl/goasc_ctrl.sv
)

fail() {
    echo "build_rtl: $*" >&2
    exit 1
}

if [[ ${1:-} == --list ]]; then
    echo "${sources[@]}"
    exit 0
fi

# ARGUMENTS
for argument in "$@"; do
    case "$argument" in
        RATIO=*)        ratio=${argument#*=} ;;
        SPREAD=*)       spread=${argument#*=} ;;
        INTEGER_MODE=*) integer_mode=${argument#*=} ;;
        LOG=*)          log_file=${argument#*=} ;;
        OUTPUT=*)       output=${argument#*=} ;;
        *)              fail "unknown argument '$argument' (RATIO= SPREAD= INTEGER_MODE= LOG= OUTPUT=)" ;;
    esac
done

[[ $spread =~ ^[01]$ ]]       || fail "SPREAD must be 0 or 1, not '$spread'"
[[ $integer_mode =~ ^[01]$ ]] || fail "INTEGER_MODE must be 0 or 1, not '$integer_mode'"
[[ $log_file =~ ^[A-Za-z0-9_./-]+$ ]] || fail "LOG '$log_file' has characters a Verilog string can't take"
[[ $output == *.vvp ]]        || fail "OUTPUT must end in .vvp"
[[ $output == "${output,,}" ]] || fail "OUTPUT must be lower case, since ngspice lowers the case of sim_args paths"

# Q5.24 ratio, refused outside the 5-bit integer range
ratio_q24=$(/usr/bin/python3 - "$ratio" <<'PY'
import sys
from decimal import Decimal, InvalidOperation, ROUND_HALF_UP
try:
    value = Decimal(sys.argv[1])
except InvalidOperation:
    sys.exit(f"build_rtl: RATIO '{sys.argv[1]}' is not a number")
if not Decimal(0) < value < Decimal(32):
    sys.exit(f"build_rtl: RATIO {value} is outside 0 to 32")
print(int((value * (1 << 24)).to_integral_value(ROUND_HALF_UP)))
PY
) || exit 1

# TOOLS
command -v iverilog >/dev/null || fail "iverilog not found"
for library in ivlng.so ivlng.vpi libvvp.so; do
    [[ -e /usr/local/lib/ngspice/$library ]] || fail "/usr/local/lib/ngspice/$library not found, d_cosim can't run Icarus"
done

# LINT AND SYNTHESIS OF THE TOP
command -v verilator >/dev/null || fail "verilator not found"
command -v yosys >/dev/null     || fail "yosys not found"
mkdir -p build/rtl
verilator --lint-only -Wall -Wno-PINCONNECTEMPTY --top-module goasc_ctrl "${sources[@]}" \
    >build/rtl/lint.log 2>&1 || { cat build/rtl/lint.log >&2; fail "verilator lint of goasc_ctrl failed"; }
iverilog -g2012 -Wall -s goasc_ctrl -o build/rtl/goasc_ctrl.vvp "${sources[@]}" \
    >build/rtl/goasc_ctrl.log 2>&1 || { cat build/rtl/goasc_ctrl.log >&2; fail "iverilog failed on goasc_ctrl"; }
[[ ! -s build/rtl/goasc_ctrl.log ]] || { cat build/rtl/goasc_ctrl.log >&2; fail "iverilog warned on goasc_ctrl"; }
# As the flow reads it: SYNTHESIS defined, so the clock gates are the kit's cells, which come
# from the typical Liberty as black boxes.
cell_liberty=${PDK_ROOT:-}/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
[[ -f $cell_liberty ]] || fail "no standard-cell Liberty at $cell_liberty"
TMPDIR=/tmp yosys -q -l build/rtl/synth.log \
    -p "read_liberty -lib $cell_liberty; read_slang -D SYNTHESIS ${sources[*]} --top goasc_ctrl; synth -top goasc_ctrl; check -assert; select -assert-none t:\$_DLATCH* t:\$_SR_* t:\$dlatch* t:\$sr" \
    >/dev/null 2>&1 || { tail -n 20 build/rtl/synth.log >&2; fail "yosys found goasc_ctrl unsynthesisable or with latches"; }

# COMPILE
# The wrapper goes first so that its timescale covers the modules after it.
mkdir -p "$(dirname "$output")"
iverilog -g2012 -Wall -Wno-timescale -s goasc_fb_cosim \
    -P "goasc_fb_cosim.RATIO=$ratio_q24" \
    -P "goasc_fb_cosim.SPREAD=$spread" \
    -P "goasc_fb_cosim.INTEGER_MODE=$integer_mode" \
    -P "goasc_fb_cosim.LOG_FILE=\"$log_file\"" \
    -o "$output" \
    rtl/cosim/goasc_fb_cosim.sv \
    rtl/spread_triangle.sv rtl/mash111.sv rtl/modulus_ctrl.sv rtl/goasc_fb.sv \
    || fail "iverilog failed"

echo "build_rtl: $output (ratio $ratio = $ratio_q24 in Q5.24, spread $spread, integer mode $integer_mode, log $log_file)"

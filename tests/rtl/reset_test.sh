#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/../.."

out=${SIGNOFF_DIR:-build/rtl/reset}
mkdir -p "$out"

fail() {
    echo "reset_test: $*" >&2
    exit 1
}

sources=$(bash scripts/build_rtl.sh --list) || fail "no source list from scripts/build_rtl.sh"

# BUILD AND RUN
iverilog -g2012 -Wall -Wno-timescale -s tb_reset -o "$out/tb_reset.vvp" $sources tests/rtl/tb_reset.sv \
    >"$out/compile.log" 2>&1 || { cat "$out/compile.log" >&2; fail "iverilog failed"; }
vvp -n "$out/tb_reset.vvp" >"$out/run.log" 2>&1 || { cat "$out/run.log" >&2; fail "vvp failed"; }
cat "$out/run.log"

# A run without its figure is a failure, never a zero
grep -Eq '^unknown_outputs = [0-9]+$' "$out/run.log" || fail "no unknown_outputs line in the run"

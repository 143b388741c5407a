#!/usr/bin/env bash
# Debian packages that the tests and plots import; the EDA tools come with the machine.
set -euo pipefail

packages="python3-numpy python3-pytest python3-matplotlib"
missing=""
for package in $packages; do
    dpkg -s "$package" >/dev/null 2>&1 || missing="$missing $package"
done
if [ -n "$missing" ]; then
    apt-get update -qq
    DEBIAN_FRONTEND=noninteractive apt-get install -y -qq $missing
fi

for tool in ngspice iverilog vvp verilator yosys signoff; do
    command -v "$tool" >/dev/null || { echo "setup: $tool is not on PATH" >&2; exit 1; }
done
test -d "${PDK_ROOT:-/opt/pdk}/ihp-sg13g2" || { echo "setup: no ihp-sg13g2 under PDK_ROOT" >&2; exit 1; }

#!/usr/bin/env bash
# dolmen_ctrl reset test in Icarus
set -euo pipefail
cd "$(dirname "$0")/../.."

out=build/logic/reset
mkdir -p "$out"

echo "reset: compiling with iverilog" >&2
iverilog -g2012 -o "$out/reset.vvp" rtl/dolmen_ctrl.sv \
    tests/logic/dolmen_ctrl_reset_tb.sv

echo "reset: running vvp" >&2
vvp -n "$out/reset.vvp" > "$out/reset.log"
cat "$out/reset.log" >&2

# read the figure from this run
line=$(grep -E '^x_outputs = [0-9]+$' "$out/reset.log") || {
    echo "reset: no x_outputs line in $out/reset.log" >&2
    exit 1
}
echo "$line"

#!/bin/bash
# Logic bench: dolmen_ctrl around the loop model, then its reset test in Icarus
# The logic runs at tt only, on the hand-made example parameters of tests/cases/params_tt.txt,
# because the scenarios check the logic's sequences and not the loop's figures.
set -euo pipefail
cd "$(dirname "$0")/../.."
. benches/lib.sh
bench=build/bin/dolmen_logic_bench
params=tests/cases/params_tt.txt
[ -x "$bench" ] || { echo "logic: $bench is missing (make tools)" >&2; exit 1; }
[ -f "$params" ] || { echo "logic: $params is missing" >&2; exit 1; }
[ -f benches/logic/reset.sh ] || { echo "logic: benches/logic/reset.sh is missing" >&2; exit 1; }

echo "logic: scenarios around the loop model (example parameters at tt)" >&2
"$bench" "$params"

echo "logic: reset test" >&2
bash benches/logic/reset.sh
mkdir -p build
print_cpu "${SIGNOFF_DIR:-build}/cpu.times"

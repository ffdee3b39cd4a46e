#!/usr/bin/env bash
# Reset test against its planted fault
set -euo pipefail
cd "$(dirname "$0")/../.."

copy=build/logic/reset_fault
rm -rf "$copy"
mkdir -p "$copy"
cp -r rtl benches tests "$copy/"

echo "reset_fault: clean copy must give x_outputs = 0" >&2
clean=$(bash "$copy/benches/logic/reset.sh" 2>/dev/null)
[[ $clean == "x_outputs = 0" ]] || { echo "reset_fault: clean copy gave '$clean'" >&2; exit 1; }

echo "reset_fault: planting the watchdog sync-reset bug" >&2
patch -s -d "$copy" -p1 < tests/faults/logic_watchdog_sync_reset.patch
faulty=$(bash "$copy/benches/logic/reset.sh" 2>/dev/null)
echo "reset_fault: planted copy gave '$faulty'" >&2

# lol and status bits lol and ref_missing, in reset and after it
[[ $faulty == "x_outputs = 6" ]] || { echo "reset_fault: expected x_outputs = 6" >&2; exit 1; }

echo "reset_fault: a missing source must fail the test" >&2
rm "$copy/rtl/dolmen_ctrl.sv"
if bash "$copy/benches/logic/reset.sh" > /dev/null 2>&1; then
    echo "reset_fault: reset.sh passed without its source" >&2
    exit 1
fi
echo "reset_fault: pass" >&2

#!/bin/bash
# Block bench at one corner
# Usage: [VDD=v] [RFAC=r] [CFAC=c] benches/block.sh NAME CORNER [TEMP] [WIRE]   (or: make bench B=NAME CORNER=tt)
# The deck runs as signoff would run it, in a run folder of its own with one ngspice thread. The
# overrides reach benches/corner.sh and name the folder. BLOCK_RUN_DIR, when set, is the run
# folder; it must sit three levels under build/, since the decks call ../../../bin.
set -euo pipefail
name=$1; corner=$2; temp=${3:-}; wire=${4:-1}
root=$(cd "$(dirname "$0")/.." && pwd)
run=$root/build/bench/$name/$corner${temp:+_$temp}_w$wire${VDD:+_v$VDD}${RFAC:+_r$RFAC}${CFAC:+_c$CFAC}
run=${BLOCK_RUN_DIR:-$run}
mkdir -p "$run"
"$root/benches/corner.sh" "$corner" "$temp" "$wire" > "$run/header.spice"
cat $(ls "$root"/circuits/*.sp | grep -v /dolmen_top.sp) "$root/build/kit/asap7sc7p5t_R.sp" > "$run/cells.spice"
cp "$root/benches/blocks/$name.sp" "$run/deck.sp"
cd "$run"
SIGNOFF_CORNER=$corner SIGNOFF_TEMP=$(sed -n 's/^\.temp *//p' header.spice) SPICE_USERINIT_DIR=$root/build/spice stdbuf -oL ngspice -b deck.sp > run.log 2>&1 || { tail -20 run.log; exit 1; }
if grep -Eq '^(Error|ERROR)|Timestep too small|simulation\(s\) aborted|failed!' run.log; then
  grep -E '^(Error|ERROR)|Timestep too small|aborted|failed!' run.log | head -5; echo "see $run/run.log" >&2; exit 1
fi
grep -E '^[A-Za-z_][A-Za-z0-9_]* *= *[-+0-9.eE]+' run.log || true

#!/bin/bash
# osc bench driver: runs the three decks of benches/osc in a run folder that holds header.spice (a
# corner's header) and cells.spice (the leaf circuits and kit cells), then the reduction
# build/bin/osc (meas/osc.cpp; `make tools`). Prints the bench's figures as name = number.
# Usage: benches/osc/run.sh RUN_DIR
# Any failure - a missing file or tool, an ngspice error or abort, a reduction that cannot
# measure - exits non-zero.
set -euo pipefail
run=${1:?usage: benches/osc/run.sh RUN_DIR}
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
bin=$root/build/bin/osc
for f in "$run/header.spice" "$run/cells.spice" "$bin"; do
  [ -e "$f" ] || { echo "osc: missing $f" >&2; exit 1; }
done
export SPICE_USERINIT_DIR=${SPICE_USERINIT_DIR:-$root/build/spice}
vdd=$(sed -n 's/^\.param vdd *= *\([0-9.eE+-]*\).*/\1/p' "$run/header.spice" | head -1)
[ -n "$vdd" ] || { echo "osc: no vdd in header.spice" >&2; exit 1; }
cp "$here/dc.sp" "$here/dcw.sp" "$here/ring.sp" "$run/"
cd "$run"
rm -f dc[0-9]* df[0-9]* dcw[0-9]* dfw[0-9]* ring[0-9]* chk[0-9]* tune.dat tune3.dat
for deck in dc dcw ring; do
  echo "osc: $deck.sp" >&2
  ngspice -b $deck.sp > $deck.log 2>&1 || { tail -20 $deck.log >&2; echo "osc: ngspice failed on $deck.sp" >&2; exit 1; }
  if grep -Eq '^(Error|ERROR)|Timestep too small|simulation\(s\) aborted|failed!' $deck.log; then
    grep -E '^(Error|ERROR)|Timestep too small|aborted|failed!' $deck.log | head -5 >&2
    echo "osc: $deck.sp did not run clean (see $run/$deck.log)" >&2; exit 1
  fi
  grep -q "^osc_${deck}_done = 1" $deck.log || { echo "osc: $deck.sp stopped early" >&2; exit 1; }
done
"$bin" "$vdd"

#!/bin/bash
# Oscillator bench
# Usage: benches/osc/run.sh RUN_DIR [JOBS]
# RUN_DIR holds header.spice and cells.spice, and JOBS ring runs go at once (default 1).
set -euo pipefail
run=${1:?usage: benches/osc/run.sh RUN_DIR [JOBS]}
jobs=${2:-1}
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
rm -f dc[0-9]* df[0-9]* dcw[0-9]* dfw[0-9]* ring[0-9]* chk[0-9]* ring_[0-9]*.sp ring_[0-9]*.log tune.dat tune3.dat

# one ngspice run, read for errors and its last line
run_deck() {
  ngspice -b $1.sp > $1.log 2>&1 || { tail -20 $1.log >&2; echo "osc: ngspice failed on $1.sp" >&2; return 1; }
  if grep -Eq '^(Error|ERROR)|Timestep too small|simulation\(s\) aborted|failed!' $1.log; then
    grep -E '^(Error|ERROR)|Timestep too small|aborted|failed!' $1.log | head -5 >&2
    echo "osc: $1.sp did not run clean (see $run/$1.log)" >&2; return 1
  fi
  grep -q "^osc_$2_done = 1" $1.log || { echo "osc: $1.sp stopped early" >&2; return 1; }
}
for deck in dc dcw; do
  echo "osc: $deck.sp" >&2
  run_deck $deck $deck || exit 1
done

# deal the ring points over JOBS copies
echo "osc: ring.sp ($jobs at once)" >&2
all=$(sed -n 's/^foreach sj //p' ring.sp)
[ -n "$all" ] || { echo "osc: no point list in ring.sp" >&2; exit 1; }
pids=()
for ((k = 0; k < jobs; k++)); do
  points=$(tr ' ' '\n' <<< "$all" | awk -v k=$k -v n=$jobs 'NF && (NR - 1) % n == k' | paste -sd ' ')
  sed "s/^foreach sj .*/foreach sj $points/" ring.sp > ring_$k.sp
  grep -q "^foreach sj $points\$" ring_$k.sp || { echo "osc: no point list to split in ring.sp" >&2; exit 1; }
  run_deck ring_$k ring & pids+=($!)
done
for p in "${pids[@]}"; do wait "$p" || exit 1; done
cat ring_*.log > ring.log
"$bin" "$vdd"

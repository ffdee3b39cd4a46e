#!/bin/bash
# Oscillator range edges
# Usage: benches/osc/edges.sh RUN_DIR, after benches/osc/run.sh RUN_DIR (which writes edges.txt).
# edge_flips counts the points where the transient lands on the other side of the frequency
# than the prediction.
set -euo pipefail
run=${1:?usage: benches/osc/edges.sh RUN_DIR}
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
bin=$root/build/bin/osc
for f in "$run/edges.txt" "$run/ring.log" "$bin"; do
  [ -e "$f" ] || { echo "osc edges: missing $f (run benches/osc/run.sh first)" >&2; exit 1; }
done
export SPICE_USERINIT_DIR=${SPICE_USERINIT_DIR:-$root/build/spice}
vdd=$(sed -n 's/^\.param vdd *= *\([0-9.eE+-]*\).*/\1/p' "$run/header.spice" | head -1)
cd "$run"

# fill in the deciding points
bands=$(awk '!/^#/ {printf "%s ", $2}' edges.txt)
vcs=$(awk '!/^#/ {printf "%s ", $3}' edges.txt)
n=$(awk '!/^#/' edges.txt | wc -l)
[ "$n" -ge 1 ] || { echo "osc edges: edges.txt lists no point" >&2; exit 1; }
sed -e "s/@BANDS@/$bands/" -e "s/@VCS@/$vcs/" -e "s/@INDICES@/$(seq -s ' ' 0 $((n - 1)))/" "$here/edge.sp" > edge.sp
rm -f edge[0-9]*

# transients, then the comparison
echo "osc: edge.sp ($n points)" >&2
ngspice -b edge.sp > edge.log 2>&1 || { tail -20 edge.log >&2; echo "osc edges: ngspice failed on edge.sp" >&2; exit 1; }
if grep -Eq '^(Error|ERROR)|Timestep too small|simulation\(s\) aborted|failed!' edge.log; then
  grep -E '^(Error|ERROR)|Timestep too small|aborted|failed!' edge.log | head -5 >&2
  echo "osc edges: edge.sp did not run clean (see $run/edge.log)" >&2; exit 1
fi
grep -q "^osc_edge_done = 1" edge.log || { echo "osc edges: edge.sp stopped early" >&2; exit 1; }
"$bin" "$vdd" edges

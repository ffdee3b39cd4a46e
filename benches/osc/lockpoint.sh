#!/bin/bash
# Band and vc for given frequencies
# Usage: benches/osc/lockpoint.sh RUN_DIR JOBS STEP FTARGET...
# RUN_DIR holds header.spice and cells.spice. Prints "b0 b1 b2 b3 b4 vc" (band bits LSB first) a
# target: the band whose vc for it lies nearest the middle of 0.2 to 0.5 V with vf at mid-rail,
# found within 0.2 % by the quad bench's nominal deck (the source's DC table over 32 bands, then
# ring transients with the lanes' real loads and the dividers as their clock loads, searched by
# secant over the ring's f(I)). Leaves lp_tune.dat, the "band vc f_GHz" table of every band from
# the same runs, close near the targets.
set -euo pipefail
usage="usage: benches/osc/lockpoint.sh RUN_DIR JOBS STEP FTARGET..."
[ $# -ge 4 ] || { echo "$usage" >&2; exit 1; }
run=$1
jobs=$2
step=$3
shift 3
targets=("$@")

tag=lockpoint
. "$(dirname "$0")/../quad/lib.sh"
prepare "$run" "$bin/quad"

# source current by band, vr at 0.4 V
say "source current: 32 bands, vc $vcmin to $vcmax V"
source_table 0

# band and vc by a secant search, then the table from every run
search "${targets[@]}"
"$bin/quad" tune src0.dat points.dat > lp_tune.dat
for i in "${!targets[@]}"; do
  read -r code vc <<< "${chosen[$i]}"
  for k in 0 1 2 3 4; do printf '%d ' $((code >> k & 1)); done
  echo "$vc"
done

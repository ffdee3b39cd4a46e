#!/bin/bash
# dolmen_ctrl through the stock flow
# bash flow/run.sh [WORK]: synthesis to the final report under WORK (build/flow), at most four
# threads; the results, reports and logs stay there.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:-$root/build/flow}")
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow scripts}"
[ -f "$FLOW_HOME/Makefile" ] || { echo "flow: no Makefile in $FLOW_HOME" >&2; exit 1; }

# Start clean
echo "flow: clearing $work" >&2
rm -rf "$work"; mkdir -p "$work"

# Run every step
echo "flow: synthesis to final report (logs in $work/logs)" >&2
TIMEFORMAT='flow: wall %R s, cpu %U s user, %S s system'
time make -C "$FLOW_HOME" --no-print-directory DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$work" NUM_CORES=4 > "$work/flow.log" 2>&1 \
  || { echo "flow: the flow failed; the end of $work/flow.log:" >&2; tail -20 "$work/flow.log" >&2; exit 1; }
echo "flow: done" >&2

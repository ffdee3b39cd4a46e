#!/bin/bash
# Flow bench
# Usage: bash benches/flow/run.sh [RUN_DIR]
# dolmen_ctrl goes through the stock flow in RUN_DIR/flow (signoff's folder by default), and its
# figures come from that run's own reports.
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
. "$root/benches/lib.sh"
dir=$(realpath -m "${1:-${SIGNOFF_DIR:?give RUN_DIR, or run under signoff}}")
bin=$root/build/bin/flow_report
[ -x "$bin" ] || { echo "flow: $bin is missing (make tools)" >&2; exit 1; }

# run the flow
mkdir -p "$dir"
bash "$root/flow/run.sh" "$dir/flow"

# read its reports
echo "flow: reading the final reports, the constraints timed and the router's markers" >&2
base=asap7/dolmen_ctrl/base
reports=$dir/flow/reports/$base
"$bin" "$reports/6_corners.rpt" "$reports/6_finish.rpt" "$dir/flow/results/$base/6_final.sdc" \
  "$reports/5_route_drc.rpt" "$dir/flow/logs/$base/5_2_route.log"
print_cpu "$dir/cpu.times"

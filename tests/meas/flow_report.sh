#!/bin/bash
# flow_report tests
# Written report excerpts: the worst slack of two corners in both orders, the longest clock, the
# derate and the router's markers; missing and garbled reports must fail.
set -uo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
bin=$root/build/bin/flow_report
cases=$root/tests/cases/flow_report
. "$root/tests/meas/lib.sh"

# run CORNERS FINISH SDC DRC LOG, each a file in cases/ unless a path is given
run() {
  local args=() f
  for f in "$@"; do [[ $f == /* ]] && args+=("$f") || args+=("$cases/$f"); done
  "$bin" "${args[@]}"
}
base=(corners.rpt finish.rpt final.sdc drc.rpt route.log)

echo "flow_report: known answers" >&2
out=$(run "${base[@]}")
expect "setup worst at fast, negative" "$out" setup_slack_ns -0.012401 -0.012399
expect "hold worst at fast" "$out" hold_slack_ns 0.022449 0.022451
expect "three markers" "$out" route_violations 3 3
expect "5 % both ways" "$out" derate_pct 4.9999 5.0001
expect "longest clock" "$out" period_ns 3.6359 3.6361
out=$(run corners_swapped.rpt finish.rpt final.sdc drc.rpt route.log)
expect "corners swapped: setup" "$out" setup_slack_ns -0.012401 -0.012399
expect "corners swapped: hold" "$out" hold_slack_ns 0.022449 0.022451

# clocks swapped, an early derate of 4 %, a report in ns
sed 's/3636.0000/2500.0000/; t; s/2500.0000/3636.0000/' "$cases/final.sdc" > "$work/swapped.sdc"
out=$(run corners.rpt finish.rpt "$work/swapped.sdc" drc.rpt route.log)
expect "clocks swapped" "$out" period_ns 3.6359 3.6361
sed 's/-early 0.9500/-early 0.9600/' "$cases/final.sdc" > "$work/early4.sdc"
out=$(run corners.rpt finish.rpt "$work/early4.sdc" drc.rpt route.log)
expect "early 4 %, late 5 %" "$out" derate_pct 3.9999 4.0001
sed 's/-12.40$/-12400.00/' "$cases/finish.rpt" > "$work/finish_ns.rpt"
sed -e 's/-12.40$/-12400.00/' -e 's/22.45$/22450.00/' -e 's/1ps/1ns/' "$cases/corners.rpt" > "$work/ns.rpt"
out=$(run "$work/ns.rpt" "$work/finish_ns.rpt" final.sdc drc.rpt route.log)
expect "a report in ns: setup" "$out" setup_slack_ns -12400.01 -12399.99
expect "a report in ns: period" "$out" period_ns 3635.99 3636.01

# a clean route: an empty marker file and a last count of zero
: > "$work/empty.rpt"
printf '[INFO DRT-0199]   Number of violations = 12.\n[INFO DRT-0199]   Number of violations = 0.\n' > "$work/clean.log"
out=$(run corners.rpt finish.rpt final.sdc "$work/empty.rpt" "$work/clean.log")
expect "a clean route" "$out" route_violations 0 0

echo "flow_report: inputs that must fail" >&2
refuse() {
  local name=$1; shift
  if run "$@" > /dev/null 2> "$work/err"; then bad "$name: accepted"
  else ok "$name: rejected ($(head -1 "$work/err"))"; fi
}
refuse "a missing report" corners.rpt finish.rpt final.sdc "$work/none.rpt" route.log
sed '/^corner fast hold/,$d' "$cases/corners.rpt" > "$work/nohold.rpt"
refuse "a corner without its hold table" "$work/nohold.rpt" finish.rpt final.sdc drc.rpt route.log
sed '/^corner fast setup/,$d' "$cases/corners.rpt" > "$work/onecorner.rpt"
refuse "one corner only" "$work/onecorner.rpt" finish.rpt final.sdc drc.rpt route.log
sed '1d' "$cases/corners.rpt" > "$work/nounit.rpt"
refuse "no time unit" "$work/nounit.rpt" finish.rpt final.sdc drc.rpt route.log
sed 's/^fdiv                                 2900.98$/fdiv                                 2900.98x/' "$cases/corners.rpt" > "$work/garbled.rpt"
refuse "a garbled slack" "$work/garbled.rpt" finish.rpt final.sdc drc.rpt route.log
sed 's/^refb                                   49.64$/No paths found./' "$cases/corners.rpt" > "$work/nopaths.rpt"
refuse "a table row without a slack" "$work/nopaths.rpt" finish.rpt final.sdc drc.rpt route.log
sed '/report_worst_slack/,+2d' "$cases/finish.rpt" > "$work/nosection.rpt"
refuse "no worst-slack section" corners.rpt "$work/nosection.rpt" final.sdc drc.rpt route.log
sed 's/-12.40$/465.81/' "$cases/finish.rpt" > "$work/finish_other.rpt"
refuse "the final report disagrees" corners.rpt "$work/finish_other.rpt" final.sdc drc.rpt route.log
sed '/-early/d' "$cases/final.sdc" > "$work/lateonly.sdc"
refuse "no early derate" corners.rpt finish.rpt "$work/lateonly.sdc" drc.rpt route.log
sed 's/-late 1.0500/-cell_delay -late 1.0500/' "$cases/final.sdc" > "$work/cellonly.sdc"
refuse "no late derate on nets" corners.rpt finish.rpt "$work/cellonly.sdc" drc.rpt route.log
sed '/create_clock/d' "$cases/final.sdc" > "$work/noclock.sdc"
refuse "no clock" corners.rpt finish.rpt "$work/noclock.sdc" drc.rpt route.log
sed 's/-period 3636.0000/-period 3.6e3ps/' "$cases/final.sdc" > "$work/badperiod.sdc"
refuse "a garbled period" corners.rpt finish.rpt "$work/badperiod.sdc" drc.rpt route.log
sed '4d' "$cases/drc.rpt" > "$work/lost.rpt"
refuse "markers and the log disagree" corners.rpt finish.rpt final.sdc "$work/lost.rpt" route.log
sed '5s/^\t//' "$cases/drc.rpt" > "$work/badmarker.rpt"
refuse "a garbled marker" corners.rpt finish.rpt final.sdc "$work/badmarker.rpt" route.log
echo "Total wire length = 3407 um." > "$work/nocount.log"
refuse "no count in the route log" corners.rpt finish.rpt final.sdc "$work/empty.rpt" "$work/nocount.log"
refuse "four arguments" corners.rpt finish.rpt final.sdc drc.rpt

[ "$fails" = 0 ] && echo "flow_report: all pass" || { echo "flow_report: $fails failed"; exit 1; }

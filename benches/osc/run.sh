#!/bin/bash
# Oscillator bench
# Usage: benches/osc/run.sh RUN_DIR [JOBS] [all|rows|table|span]
# RUN_DIR holds header.spice and cells.spice, and JOBS ngspice runs go at once (default 1).
# all: both source tables, every ring and check point, every figure. rows: the part-1 table and
# the ring points from below 3.6 to above 4.4 GHz, for the range counts and gains. table: the
# whole-rail table and every ring point, for tune3.dat and tune.dat (the loop model). span: the
# whole-rail table and the ring points from below 3.6 to above 4.4 GHz, for a tune3.dat that
# holds only around the locks (the drift rows).
# runs_fine_step counts the ring points run again at a 1 ps step after they stopped at 2 or 3 ps.
# With OSC_MAX_STEP=1p set, every ring point runs at 1 ps.
set -euo pipefail
usage="usage: benches/osc/run.sh RUN_DIR [JOBS] [all|rows|table|span]"
run=${1:?$usage}
jobs=${2:-1}
mode=${3:-all}
[[ "$jobs" =~ ^[1-9][0-9]*$ ]] || { echo "osc: JOBS must be a whole number, got '$jobs'" >&2; exit 1; }
case "$mode" in all | rows | table | span) ;; *) echo "$usage" >&2; exit 1 ;; esac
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
rm -f dc[0-9]* df[0-9]* dcw dfw dcw[0-9]* dfw[0-9]* dxw[0-9]* ring[0-9]* chk[0-9]* ring_*.sp ring_*.log ring.log \
  tune.dat tune3.dat ring.dat edges.txt

. "$here/../lib.sh"
stop_runs_on_exit

# wait for N background runs, and return at the first that fails
wait_all() {  # wait_all N
  local k
  for ((k = 0; k < $1; k++)); do wait -n || return 1; done
}

# one ngspice run, read for errors and its last line
run_deck() {
  slot ngspice -b $1.sp > $1.log 2>&1 || { tail -20 $1.log >&2; echo "osc: ngspice failed on $1.sp" >&2; return 1; }
  if grep -Eq '^(Error|ERROR)|Timestep too small|simulation\(s\) aborted|failed!' $1.log; then
    grep -E '^(Error|ERROR)|Timestep too small|aborted|failed!' $1.log | head -5 >&2
    echo "osc: $1.sp did not run clean (see $run/$1.log)" >&2; return 1
  fi
  grep -q "^osc_$2_done = 1" $1.log || { echo "osc: $1.sp stopped early" >&2; return 1; }
}

# dcw.sp writes each control's sweep over every band as one file; one file a band for meas/osc
dcw_table() {
  local name
  run_deck dcw dcw || return 1
  for name in dcw dfw; do
    awk -v name=$name 'NF != 8 || $8 < -0.5 || $8 > 31.5 { exit 1 }
      { print $1, $2, $3, $4, $5, $6 > (name int($8 + 0.5)) }' $name \
      || { echo "osc: bad row in $name from dcw.sp" >&2; return 1; }
  done
}

# A ring deck at 2 ps may stop short of a point's end. It then marks the point and goes on, so
# the stop is not an error there, but a stopped point must be run again at 1 ps. After a stop,
# ngspice ends the batch with "Error: incomplete or empty netlist" and exit code 1.
run_ring() {  # run_ring NAME POINTS...
  local name=$1 point errors='^(Error|ERROR)|failed!'; shift
  slot ngspice -b $name.sp > $name.log 2>&1 || grep -q '^osc_ring_stopped = ' $name.log \
    || { tail -20 $name.log >&2; echo "osc: ngspice failed on $name.sp" >&2; return 1; }
  if grep -v '^Error: incomplete or empty netlist$' $name.log | grep -Eq "$errors" \
     || { ! grep -q '^osc_ring_stopped = ' $name.log && grep -Eq "$errors" $name.log; }; then
    grep -E "$errors" $name.log | head -5 >&2
    echo "osc: $name.sp did not run clean (see $run/$name.log)" >&2; return 1
  fi
  grep -q "^osc_ring_done = 1" $name.log || { tail -20 $name.log >&2; echo "osc: $name.sp stopped early" >&2; return 1; }
  for point in "$@"; do
    grep -Eq "^osc_ring_(point|stopped) = $point\$" $name.log || { echo "osc: $name.sp left out point $point" >&2; return 1; }
  done
  [ "$(grep -c '^osc_ring_stopped = ' $name.log)" = "$(grep -c 'Timestep too small' $name.log)" ] \
    || { echo "osc: $name.sp stopped where it marked no point (see $run/$name.log)" >&2; return 1; }
}

# ring.sp with its point list and step set, and in a table run the table's stops and the points'
# own steps (own_steps, empty for a point run again)
ring_deck() {  # ring_deck NAME STEP POINTS...
  local name=$1 step=$2 steps=${own_steps:-}; shift 2
  [ $step != 1p ] || steps=
  sed -e "s/^foreach sj .*/foreach sj $*/" -e "s/^set maxstep = .*/set maxstep = $step/" \
    ${table_stops:+-e "s/^compose pstop values .*/compose pstop values $table_stops/"} \
    ${steps:+-e "s/^compose pstep values .*/compose pstep values $steps/"} ring.sp > $name.sp
  grep -q "^foreach sj $*\$" $name.sp && grep -q "^set maxstep = $step\$" $name.sp \
    && grep -q "^compose pstop values ${table_stops:-}" $name.sp && grep -q "^compose pstep values ${steps:-}" $name.sp \
    || { echo "osc: no point list, step, stops or steps to set in ring.sp" >&2; return 1; }
  run_ring $name "$@"
}

# Deal points over DECKS ring decks by their stop times, the longest first, each to the deck
# with the least so far. With LEAD set, deck 0 runs that deck first and starts LEAD_NS behind.
deal() {  # deal DECKS POINTS... -> one line of points a deck
  local stops
  stops=${table_stops:-$(sed -n 's/^compose pstop values //p' ring.sp)}
  [ -n "$stops" ] || { echo "osc: no stop times in ring.sp" >&2; return 1; }
  awk -v n="$1" -v pts="${*:2}" -v stops="$stops" -v lead="${lead_ns:-0}" 'BEGIN {
    split(stops, s, " "); m = split(pts, p, " ")
    for (k = 0; k < n; ++k) load[k] = 0
    load[0] = lead
    for (a = 1; a <= m; ++a) for (b = a + 1; b <= m; ++b) if (s[p[b] + 1] > s[p[a] + 1]) { t = p[a]; p[a] = p[b]; p[b] = t }
    for (a = 1; a <= m; ++a) { best = 0; for (k = 1; k < n; ++k) if (load[k] < load[best]) best = k
      load[best] += s[p[a] + 1]; list[best] = list[best] " " p[a] }
    for (k = 0; k < n; ++k) { sub(/^ /, "", list[k]); print list[k] } }'
}

# ring points over the decks at the step, then those that stopped again at 1 ps
passes=0
fine=0
ring_pass() {  # ring_pass POINTS...
  local decks=$(( jobs < $# ? jobs : $# )) k=0 points prefix again started=0 dealt
  passes=$((passes + 1)); prefix=ring_$passes
  dealt=$(deal $decks "$@") || return 1
  while IFS= read -r points; do
    if [ $k = 0 ] && [ -n "${lead:-}" ]; then
      { $lead && { [ -z "$points" ] || ring_deck ${prefix}_0 $step $points; }; } &
      started=$((started + 1))
    elif [ -n "$points" ]; then
      ring_deck ${prefix}_$k $step $points &
      started=$((started + 1))
    fi
    k=$((k + 1))
  done <<< "$dealt"
  [ $k = $decks ] || { echo "osc: points not dealt" >&2; return 1; }
  wait_all $started || return 1
  lead=; lead_ns=0
  again=$(cat ${prefix}_*.log | sed -n 's/^osc_ring_stopped = //p' | sort -n | paste -sd ' ')
  if [ -n "$again" ] && [ -n "$table_steps" ] && [ $step != 1p ]; then
    echo "osc: points $again stopped at their own steps; again at $step" >&2
    own_steps=
    rerun ${prefix}o $step $again || return 1
    own_steps=$table_steps
    again=$(cat ${prefix}o_*.log | sed -n 's/^osc_ring_stopped = //p' | sort -n | paste -sd ' ')
  fi
  [ -n "$again" ] || return 0
  [ $step != 1p ] || { echo "osc: points $again stopped at 1 ps" >&2; return 1; }
  echo "osc: points $again stopped at $step; again at 1 ps" >&2
  fine=$((fine + $(wc -w <<< "$again")))
  rerun ${prefix}f 1p $again || return 1
  for point in $again; do
    grep -qx "osc_ring_point = $point" ${prefix}f_*.log || { echo "osc: point $point stopped at 1 ps" >&2; return 1; }
  done
}
# points run again over as many decks as points, up to JOBS
rerun() {  # rerun PREFIX STEP POINTS...
  local prefix=$1 rstep=$2 decks k=0 started=0 points dealt; shift 2
  decks=$#; [ $decks -le $jobs ] || decks=$jobs
  dealt=$(deal $decks "$@") || return 1
  while IFS= read -r points; do
    [ -z "$points" ] || { ring_deck ${prefix}_$k $rstep $points & started=$((started + 1)); }
    k=$((k + 1))
  done <<< "$dealt"
  wait_all $started
}
# every point's log lines, for meas/osc
gather() { cat ring_*.log > ring.log; }

# Ring points run at 2 ps at every corner. They stopped there at tt and ff below 25 C until
# the tap buffer's dummy output got its lane's load; a point that still stops runs again at 1 ps.
# The rows read f alone, from points below 5.1 GHz at every corner, so they run at 3 ps: 66 steps
# a cycle at 5.1 GHz, where trap needs 50.
step=2p
[ "$mode" != rows ] || step=3p
case "${OSC_MAX_STEP:-}" in
  "") ;;
  1p) step=1p ;;
  *) echo "osc: OSC_MAX_STEP must be 1p or unset, got '$OSC_MAX_STEP'" >&2; exit 1 ;;
esac
all=$(sed -n 's/^foreach sj //p' ring.sp)
[ -n "$all" ] || { echo "osc: no point list in ring.sp" >&2; exit 1; }

# The loop model's tables read two whole periods a point, so their runs stop three periods after
# 1.2 ns at the slowest corner (the lowest points keep 3.5 ns). Each point steps at about a
# hundredth of its period at ff 10 C, its fastest in those tables, and at 2 ps at the least.
# A point that stops at its own step runs again at 2 ps (point 0 at ff -40 C, at the bias's node a).
table_stops= table_steps=
if [ $mode = table ] || [ $mode = span ]; then
  table_stops="3.5 3.5 3.5 2.5 2.3 2.2 2.1 2.1 2.0 1.9 1.8 3.5 2.6 2.4"
  table_steps="5.5 3.4 2.9 2.6 2.3 2.1 0 0 0 0 0 0 0 0"
fi
own_steps=$table_steps

case "$mode" in
  all)
    # source tables, both at once when JOBS allows, then every point
    if [ "$jobs" -ge 2 ]; then
      echo "osc: dc.sp and dcw.sp" >&2
      run_deck dc dc &
      dcw_table &
      wait_all 2 || exit 1
    else
      echo "osc: dc.sp" >&2
      run_deck dc dc || exit 1
      echo "osc: dcw.sp" >&2
      dcw_table || exit 1
    fi
    echo "osc: ring.sp at $step ($jobs at once)" >&2
    ring_pass $all || exit 1
    gather
    "$bin" "$vdd"
    ;;
  rows)
    # The first ring points beside dc.sp when JOBS allows; then out from them, from the
    # table's prediction, until they reach below 3.6 and above 4.4 GHz.
    points=$("$bin" "$vdd" next) || exit 1
    if [ "$jobs" -ge 2 ]; then
      echo "osc: dc.sp beside ring points $points at $step" >&2
      lead="run_deck dc dc"; lead_ns=8
      ring_pass $points || exit 1
    else
      echo "osc: dc.sp" >&2
      run_deck dc dc || exit 1
      echo "osc: ring points $points at $step" >&2
      ring_pass $points || exit 1
    fi
    gather
    while :; do
      points=$("$bin" "$vdd" next 2> next.log) || { cat next.log >&2; exit 1; }
      [ -n "$points" ] || break
      echo "osc: ring points $points at $step" >&2
      ring_pass $points || exit 1
      gather
    done
    "$bin" "$vdd" rows
    ;;
  table)
    # dcw.sp ahead of the first deck's points: it takes about as long as 5 ns of ring at 1 ps
    points=$(tr ' ' '\n' <<< "$all" | awk '$1 < 11' | paste -sd ' ')
    echo "osc: dcw.sp and ring points $points at their own steps, $step at the least ($jobs at once)" >&2
    lead=dcw_table; lead_ns=5
    ring_pass $points || exit 1
    gather
    "$bin" "$vdd" table
    ;;
  span)
    # dcw.sp beside the first ring points; then out from them, as in rows, on the whole-rail
    # table's prediction
    points=$("$bin" "$vdd" next span) || exit 1
    echo "osc: dcw.sp and ring points $points at their own steps, $step at the least ($jobs at once)" >&2
    lead=dcw_table; lead_ns=5
    ring_pass $points || exit 1
    gather
    while :; do
      points=$("$bin" "$vdd" next span 2> next.log) || { cat next.log >&2; exit 1; }
      [ -n "$points" ] || break
      echo "osc: ring points $points at their own steps, $step at the least" >&2
      ring_pass $points || exit 1
      gather
    done
    "$bin" "$vdd" span
    ;;
esac
echo "runs_fine_step = $fine"

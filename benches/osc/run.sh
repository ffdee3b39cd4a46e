#!/bin/bash
# Oscillator bench
# Usage: benches/osc/run.sh RUN_DIR [JOBS]
# RUN_DIR holds header.spice and cells.spice, and JOBS ring runs go at once (default 1).
# runs_fine_step counts the ring points run again at a 1 ps step after they stopped at 2 ps.
# With OSC_MAX_STEP=1p set, every ring point runs at 1 ps.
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
temp=$(sed -n 's/^\.temp *\([0-9.eE+-]*\).*/\1/p' "$run/header.spice" | head -1)
process=$(sed -n 's/^\.include .*7nm_\([A-Z]*\)\.pm.*/\1/p' "$run/header.spice" | head -1)
[ -n "$vdd" ] && [ -n "$temp" ] && [ -n "$process" ] || { echo "osc: no vdd, temp or process in header.spice" >&2; exit 1; }
cp "$here/dc.sp" "$here/dcw.sp" "$here/ring.sp" "$run/"
cd "$run"
rm -f dc[0-9]* df[0-9]* dcw[0-9]* dfw[0-9]* ring[0-9]* chk[0-9]* ring_[0-9]*.sp ring_[0-9]*.log ring_f[0-9]*.sp ring_f[0-9]*.log tune.dat tune3.dat

. "$here/../lib.sh"
stop_runs_on_exit

# wait for N background runs, and return at the first that fails
wait_all() {  # wait_all N
  local k
  for ((k = 0; k < $1; k++)); do wait -n || return 1; done
}

# one ngspice run, read for errors and its last line
run_deck() {
  ngspice -b $1.sp > $1.log 2>&1 || { tail -20 $1.log >&2; echo "osc: ngspice failed on $1.sp" >&2; return 1; }
  if grep -Eq '^(Error|ERROR)|Timestep too small|simulation\(s\) aborted|failed!' $1.log; then
    grep -E '^(Error|ERROR)|Timestep too small|aborted|failed!' $1.log | head -5 >&2
    echo "osc: $1.sp did not run clean (see $run/$1.log)" >&2; return 1
  fi
  grep -q "^osc_$2_done = 1" $1.log || { echo "osc: $1.sp stopped early" >&2; return 1; }
}

# A ring deck at 2 ps may stop short of a point's end. It then marks the point and goes on, so
# the stop is not an error there, but a stopped point must be run again at 1 ps. After a stop,
# ngspice ends the batch with "Error: incomplete or empty netlist" and exit code 1.
run_ring() {  # run_ring NAME POINTS...
  local name=$1 point errors='^(Error|ERROR)|failed!'; shift
  ngspice -b $name.sp > $name.log 2>&1 || grep -q '^osc_ring_stopped = ' $name.log \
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

# deal points over JOBS copies of ring.sp at one step
ring_pass() {  # ring_pass PREFIX STEP POINTS...
  local prefix=$1 step=$2 k points; shift 2
  for ((k = 0; k < jobs && k < $#; k++)); do
    points=$(tr ' ' '\n' <<< "$*" | awk -v k=$k -v n=$jobs 'NF && (NR - 1) % n == k' | paste -sd ' ')
    sed -e "s/^foreach sj .*/foreach sj $points/" -e "s/^set maxstep = .*/set maxstep = $step/" ring.sp > ${prefix}$k.sp
    grep -q "^foreach sj $points\$" ${prefix}$k.sp && grep -q "^set maxstep = $step\$" ${prefix}$k.sp \
      || { echo "osc: no point list or step to set in ring.sp" >&2; return 1; }
    run_ring ${prefix}$k $points &
  done
  wait_all $k
}

# source tables, both at once when JOBS allows
if [ "$jobs" -ge 2 ]; then
  echo "osc: dc.sp and dcw.sp" >&2
  run_deck dc dc &
  run_deck dcw dcw &
  wait_all 2 || exit 1
else
  for deck in dc dcw; do
    echo "osc: $deck.sp" >&2
    run_deck $deck $deck || exit 1
  done
fi

# ring points at 2 ps, and a point that stops again at 1 ps
# Below 25 C at tt and ff they start at 1 ps, because 12 of the 14 points stopped at 2 ps at tt
# -40 C, and all 14 at ff -40 C and ff 10 C.
all=$(sed -n 's/^foreach sj //p' ring.sp)
[ -n "$all" ] || { echo "osc: no point list in ring.sp" >&2; exit 1; }
step=2p
if [ "$process" != SS ] && awk -v t="$temp" 'BEGIN { exit !(t < 25) }'; then step=1p; fi
case "${OSC_MAX_STEP:-}" in
  "") ;;
  1p) step=1p ;;
  *) echo "osc: OSC_MAX_STEP must be 1p or unset, got '$OSC_MAX_STEP'" >&2; exit 1 ;;
esac
echo "osc: ring.sp at $step ($jobs at once)" >&2
ring_pass ring_ $step $all || exit 1
again=$(cat ring_[0-9]*.log | sed -n 's/^osc_ring_stopped = //p' | sort -n | paste -sd ' ')
if [ -n "$again" ]; then
  [ $step != 1p ] || { echo "osc: points $again stopped at 1 ps" >&2; exit 1; }
  echo "osc: points $again stopped at 2 ps; again at 1 ps" >&2
  ring_pass ring_f 1p $again || exit 1
  for k in $again; do
    grep -qx "osc_ring_point = $k" ring_f[0-9]*.log || { echo "osc: point $k stopped at 1 ps" >&2; exit 1; }
  done
fi
cat ring_[0-9]*.log $(ls ring_f[0-9]*.log 2> /dev/null) > ring.log
"$bin" "$vdd"
echo "runs_fine_step = $(wc -w <<< "$again")"

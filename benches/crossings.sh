#!/bin/bash
# Block benches at the crossings
# Runs each block's shortest bench at the nominal corners and at the four crossings of the
# specification's ranges, three ngspice runs at once, and the oscillator bench beside them one
# run at a time; then writes docs/crossings.md from the run folders (build/bin/crossings).
# Usage: benches/crossings.sh [--table]   (make crossings; --table only rewrites the table from
# the run folders of the last call). A run that never ended shows as failed with exit 255.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
out=$root/docs/crossings.md
runs=$root/build/crossings
tool=$root/build/bin/crossings
for f in "$root/build/kit/asap7sc7p5t_R.sp" "$root/build/spice/.spiceinit"; do
  [ -e "$f" ] || { echo "crossings: missing $f (make tools)" >&2; exit 1; }
done
table_only=0
[ "${1:-}" != --table ] || table_only=1

# cases: name, corner, temperature, vdd, rfac, cfac ('-' keeps the corner's own)
cases="tt     tt  25  -     -   -
ss     ss  125 -     -   -
ff     ff  -40 -     -   -
cold   ss  -40 0.665 -   -
hotlow ff  125 0.665 -   -
rchigh ff  -40 0.735 1.2 1.2
rclow  ss  125 0.665 0.8 0.8"
# run order: the typical bias first (the bias rows' reference), then the crossings, then the
# corners' own points, the longest benches first in each
benches="div2 pfd lockdet src_supply ring_latch refbuf tap_duty pump_start lf_fine pump_iv dumpbuf lf_coarse bias_pts"
order="cold hotlow rchigh rclow ss ff tt"
osc_cases="cold hotlow ss ff"

# fresh run folders, with the commit that the runs are made on
if [ $table_only = 0 ]; then
  rm -rf "$runs"
  mkdir -p "$runs"
  echo "$cases" > "$runs/cases.txt"
  echo "$benches" > "$runs/benches.txt"
  echo "$osc_cases" > "$runs/osc_cases.txt"
  git -C "$root" rev-parse --short HEAD > "$runs/commit.txt"
  git -C "$root" status --porcelain -- circuits benches Makefile mk > "$runs/changed.txt"
  date -u +%Y-%m-%dT%H:%MZ > "$runs/started.txt"
fi

# settings CASE: sets corner, temp and overrides (env assignments) for one case
settings() {
  local name vdd rfac cfac
  read -r name corner temp vdd rfac cfac <<< "$(awk -v c="$1" '$1 == c' "$runs/cases.txt")"
  [ -n "$name" ] || { echo "crossings: no case $1" >&2; return 1; }
  overrides=()
  [ "$vdd" = - ] || overrides+=("VDD=$vdd")
  [ "$rfac" = - ] || overrides+=("RFAC=$rfac")
  [ "$cfac" = - ] || overrides+=("CFAC=$cfac")
}

# finish DIR START RC: the exit code and the time go beside the figures
finish() {
  echo "$3" > "$1/status"
  echo $(( $(date +%s) - $2 )) > "$1/seconds"
}

# run_block CASE BENCH: one block bench in build/crossings/CASE/BENCH
run_block() {
  local dir=$runs/$1/$2 start=$(date +%s) rc=0
  mkdir -p "$dir"
  settings "$1"
  echo "crossings: $2 at $1 ($corner $temp C ${overrides[*]})" >&2
  env "${overrides[@]}" BLOCK_RUN_DIR="$dir" "$root/benches/block.sh" "$2" "$corner" "$temp" 1 \
    > "$dir/figures.txt" 2> "$dir/stderr.txt" || rc=$?
  finish "$dir" "$start" "$rc"
  echo "crossings: $2 at $1 done, exit $rc, $(cat "$dir/seconds") s" >&2
}
export -f settings finish run_block
export root runs

# run_osc CASE: the oscillator bench on a folder made as the block runner makes one
run_osc() {
  local dir=$runs/$1/osc start=$(date +%s) rc=0
  mkdir -p "$dir"
  settings "$1"
  echo "crossings: osc at $1 ($corner $temp C ${overrides[*]})" >&2
  env "${overrides[@]}" "$root/benches/corner.sh" "$corner" "$temp" 1 > "$dir/header.spice"
  cat $(ls "$root"/circuits/*.sp | grep -v /dolmen_top.sp) "$root/build/kit/asap7sc7p5t_R.sp" > "$dir/cells.spice"
  SPICE_USERINIT_DIR=$root/build/spice bash "$root/benches/osc/run.sh" "$dir" 1 \
    > "$dir/figures.txt" 2> "$dir/stderr.txt" || rc=$?
  finish "$dir" "$start" "$rc"
  echo "crossings: osc at $1 done, exit $rc, $(cat "$dir/seconds") s" >&2
}

if [ $table_only = 0 ]; then
  # mark every run as not finished (exit 255) until it ends
  for c in $(awk '{ print $1 }' "$runs/cases.txt"); do
    for b in $benches; do mkdir -p "$runs/$c/$b"; echo 255 > "$runs/$c/$b/status"; done
  done
  for c in $osc_cases; do mkdir -p "$runs/$c/osc"; echo 255 > "$runs/$c/osc/status"; done

  # start the oscillator runs, one at a time
  ( for c in $osc_cases; do run_osc "$c"; done ) &
  osc_pid=$!
  kill_tree() { local c; for c in $(pgrep -P "$1"); do kill_tree "$c"; done; kill "$1" 2> /dev/null || true; }
  trap 'kill_tree $osc_pid' EXIT

  # run the block benches, three at once
  { echo "tt bias_pts"
    for c in $order; do
      for b in $benches; do [ "$c $b" = "tt bias_pts" ] || echo "$c $b"; done
    done
  } | xargs -P 3 -L 1 bash -c 'run_block "$0" "$1"'

  wait $osc_pid
  trap - EXIT
  date -u +%Y-%m-%dT%H:%MZ > "$runs/ended.txt"
fi

# write the table; a run that failed fails the call once the table is written
echo "crossings: writing $out" >&2
[ -x "$tool" ] || { echo "crossings: missing $tool (make tools)" >&2; exit 1; }
"$tool" "$root/benches/crossings.txt" "$runs" > "$out.tmp"
mv "$out.tmp" "$out"
failed=$(grep -Lx 0 "$runs"/*/*/status | wc -l)
[ "$failed" = 0 ] || { echo "crossings: $failed runs failed (listed in $out)" >&2; exit 1; }
echo "crossings: done" >&2

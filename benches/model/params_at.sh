#!/bin/bash
# Loop model parameters at another temperature
# Usage: benches/model/params_at.sh RUN_DIR TEMP OUT [JOBS]
#        benches/model/params_at.sh tables RUN_DIR TEMP [JOBS]
#        benches/model/params_at.sh merge RUN_DIR TEMP OUT
# RUN_DIR holds header.spice and cells.spice. The pump I-V rows and oscillator table are rerun at
# TEMP in RUN_DIR/at_TEMP (tables, JOBS ring runs at once), and OUT takes every other record from
# RUN_DIR/params.txt (merge); the first form does both in turn. The tables need no params.txt,
# so they can run beside params.sh. No OUT is left when any run or reduction fails.
# The oscillator table at TEMP reads only the ring points from below 3.6 to above 4.4 GHz, so it
# holds around the locks and not over the whole rail. The ramp reads it around the locks, and a
# cold start on it (the cooler table at ss) moved the drift error by 0.1 % (design notes).
set -euo pipefail
usage="usage: benches/model/params_at.sh [tables|merge] RUN_DIR TEMP [OUT] [JOBS]"
mode=both
case "${1:-}" in tables | merge) mode=$1; shift ;; esac
run=$(cd "${1:?$usage}" && pwd)
temp=${2:?$usage}
out=
if [ $mode = tables ]; then
  jobs=${3:-1}
else
  out=${3:?$usage}
  out=$(cd "$(dirname "$out")" && pwd)/$(basename "$out")
  jobs=${4:-1}
fi
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
bin=$root/build/bin
. "$here/../lib.sh"
for f in "$run/header.spice" "$run/cells.spice" "$bin/params" "$bin/osc"; do
  [ -e "$f" ] || { echo "params_at: missing $f" >&2; exit 1; }
done
[[ "$temp" =~ ^-?[0-9]+([.][0-9]+)?$ ]] || { echo "params_at: TEMP must be a number in C, got '$temp'" >&2; exit 1; }
[[ "$jobs" =~ ^[1-9][0-9]*$ ]] || { echo "params_at: JOBS must be a whole number, got '$jobs'" >&2; exit 1; }
export SPICE_USERINIT_DIR=${SPICE_USERINIT_DIR:-$root/build/spice}
[ -z "$out" ] || rm -f "$out"
work=$run/at_$temp

# pump I-V and oscillator table at TEMP
tables() {
  rm -rf "$work"; mkdir -p "$work"
  [ "$(grep -c '^\.temp ' "$run/header.spice")" = 1 ] || { echo "params_at: header.spice needs exactly one .temp line" >&2; exit 1; }
  sed "s/^\.temp .*/.temp $temp/" "$run/header.spice" > "$work/header.spice"
  ln -s "$run/cells.spice" "$work/cells.spice"
  local vdd
  vdd=$(sed -n 's/^\.param vdd *= *\([0-9.eE+-]*\).*/\1/p' "$work/header.spice" | head -1)
  [ -n "$vdd" ] || { echo "params_at: no vdd in header.spice" >&2; exit 1; }
  echo "params_at: tables at $temp C, vdd $vdd V, in $work" >&2
  cd "$work"

  # pump I-V
  echo "params_at: pump_iv.sp at $temp C" >&2
  cp "$here/pump_iv.sp" .
  slot ngspice -b pump_iv.sp > pump_iv.log 2>&1 || { tail -5 pump_iv.log >&2; echo "params_at: ngspice failed on pump_iv.sp" >&2; exit 1; }
  if grep -Eq '^(Error|ERROR)|Timestep too small|simulation\(s\) aborted|failed!' pump_iv.log; then
    echo "params_at: pump_iv.sp did not run clean (see $work/pump_iv.log)" >&2; exit 1
  fi
  grep -q '^pump_iv_done = 1' pump_iv.log || { echo "params_at: pump_iv.sp stopped early (see $work/pump_iv.log)" >&2; exit 1; }
  "$bin/params" iv iv.txt "$vdd" > iv.records

  # oscillator table
  echo "params_at: osc bench at $temp C ($jobs ring runs at once)" >&2
  mkdir -p osc
  cp header.spice osc/
  ln -s "$run/cells.spice" osc/cells.spice
  bash "$root/benches/osc/run.sh" osc "$jobs" span > osc/osc.out
  "$bin/params" osc osc/tune3.dat "$vdd" > osc.records
  cd "$run"
}

# swap in the tables and temperature
merge() {
  for f in "$run/params.txt" "$work/iv.records" "$work/osc.records"; do
    [ -s "$f" ] || { echo "params_at: missing $f" >&2; exit 1; }
  done
  {
    echo "# pump I-V and oscillator rows at $temp C, written by benches/model/params_at.sh; the rest from params.txt"
    awk -v t="$temp" '$1 == "temp" { print "temp " t; next } $1 != "iv" && $1 != "osc"' "$run/params.txt"
    cat "$work/iv.records" "$work/osc.records"
  } > "$out.tmp"
  mv "$out.tmp" "$out"
  echo "params_at: wrote $out" >&2
}

[ $mode = merge ] || tables
[ $mode = tables ] || merge

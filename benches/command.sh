#!/bin/bash
# Command bench by hand
# Usage: [TEMP=t] [WIRE=w] [VDD=v] [RFAC=r] [CFAC=c] benches/command.sh BENCH CORNER [ARGS...]
# The bench gets the header and netlist that signoff would give it.
set -euo pipefail
bench=$1; corner=$2; shift 2
root=$(cd "$(dirname "$0")/.." && pwd)
case "$corner" in
  tt) vdd=0.70; temp=25 ;;
  ss) vdd=0.665; temp=125 ;;
  ff) vdd=0.735; temp=-40 ;;
  *) echo "command.sh: unknown corner $corner" >&2; exit 2 ;;
esac
# apply the overrides (VDD, RFAC and CFAC also reach the header through corner.sh)
temp=${TEMP:-$temp}; wire=${WIRE:-1}; vdd=${VDD:-$vdd}
run=$root/build/command/$bench${1:+-$1}/$corner${TEMP:+_$TEMP}${WIRE:+_w$WIRE}${VDD:+_v$VDD}${RFAC:+_r$RFAC}${CFAC:+_c$CFAC}
rm -rf "$run"; mkdir -p "$run"
"$root/benches/corner.sh" "$corner" "$temp" "$wire" > "$run/header.spice"
cat $(ls "$root"/circuits/*.sp | grep -v /dolmen_top.sp) > "$run/netlist.spice"
export SIGNOFF_DIR=$run SIGNOFF_HEADER=$run/header.spice SIGNOFF_NETLIST=$run/netlist.spice
export SIGNOFF_CORNER=$corner SIGNOFF_VDD=$vdd SIGNOFF_TEMP=$temp SIGNOFF_WIRE=$wire
export SPICE_USERINIT_DIR=$root/build/spice
cd "$root"
bash benches/run.sh "$bench" "$@"

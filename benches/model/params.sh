#!/bin/bash
# Loop model parameters at one corner
# Usage: benches/model/params.sh RUN_DIR [OSC_DIR]
# OSC_DIR is a folder where the osc bench already ran in this call, or "none" to leave the osc,
# ring_exponent and band_start records out (the loop bench puts its fitted oscillator in their
# place). No params.txt is left when any run or reduction fails.
set -euo pipefail
run=$(cd "${1:?usage: benches/model/params.sh RUN_DIR [OSC_DIR]}" && pwd)
osc_dir=${2:-}
[ -z "$osc_dir" ] || [ "$osc_dir" = none ] || osc_dir=$(cd "$osc_dir" && pwd)
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
bin=$root/build/bin
for f in "$run/header.spice" "$run/cells.spice" "$bin/params" "$bin/pfd_meas" "$bin/osc"; do
  [ -e "$f" ] || { echo "params: missing $f" >&2; exit 1; }
done
export SPICE_USERINIT_DIR=${SPICE_USERINIT_DIR:-$root/build/spice}
rm -f "$run/params.txt"

# read the corner
vdd=$(sed -n 's/^\.param vdd *= *\([0-9.eE+-]*\).*/\1/p' "$run/header.spice" | head -1)
temp=${SIGNOFF_TEMP:-$(sed -n 's/^\.temp *\([0-9.eE+-]*\).*/\1/p' "$run/header.spice" | head -1)}
process=$(sed -n 's/^\.include .*7nm_\([A-Z]*\)\.pm.*/\1/p' "$run/header.spice" | head -1 | tr A-Z a-z)
corner=${SIGNOFF_CORNER:-$process}
[ -n "$vdd" ] && [ -n "$temp" ] && [ -n "$corner" ] || { echo "params: no vdd, temp or corner in header.spice" >&2; exit 1; }
echo "params: corner $corner, $temp C, vdd $vdd V" >&2

# A run that aborts can still exit 0, so read its log for errors and for the deck's last line.
spice() {  # spice DECK DONE_NAME
  local log=${1%.sp}.log
  echo "params: $1" >&2
  slot ngspice -b "$1" > "$log" 2>&1 || { tail -5 "$log" >&2; echo "params: ngspice failed on $1 (see $PWD/$log)" >&2; exit 1; }
  if grep -Eq '^(Error|ERROR)|Timestep too small|simulation\(s\) aborted|failed!' "$log"; then
    grep -E '^(Error|ERROR)|Timestep too small|aborted|failed!' "$log" | head -3 >&2
    echo "params: $1 did not run clean (see $PWD/$log)" >&2; exit 1
  fi
  grep -q "^$2 = 1" "$log" || { echo "params: $1 stopped early (see $PWD/$log)" >&2; exit 1; }
}

cd "$run"
cp "$here/lf.sp" "$here/pump_iv.sp" "$here/pfd.sp" "$here/div.sp" .
out=params.part
: > $out
rm -f ./*.records

# PARAMS_JOBS runs at once (default 1, one after another). With two or more, the osc bench
# starts first with half of them (rounded up), unless OSC_DIR was given, and the block decks
# share the rest.
slots=${PARAMS_JOBS:-1}
[[ "$slots" =~ ^[1-9][0-9]*$ ]] || { echo "params: PARAMS_JOBS must be a whole number, got '$slots'" >&2; exit 1; }
. "$here/../lib.sh"
stop_runs_on_exit
watch=()
osc_pid=
if [ "$slots" -ge 2 ] && [ -z "$osc_dir" ]; then
  osc_dir=$run/osc
  echo "params: osc bench in $osc_dir ($(((slots + 1) / 2)) ring runs at once), beside the block decks" >&2
  mkdir -p "$osc_dir"
  cp header.spice cells.spice "$osc_dir/"
  bash "$root/benches/osc/run.sh" "$osc_dir" $(((slots + 1) / 2)) table > "$osc_dir/osc.out" & osc_pid=$!
  watch+=($osc_pid)
  slots=$((slots - (slots + 1) / 2))
fi

# wait for one of the watched runs; stop at the first that fails
reap() {
  local done k
  wait -n -p done "${watch[@]}" || { echo "params: a run failed" >&2; exit 1; }
  for k in "${!watch[@]}"; do [ "${watch[$k]}" != "$done" ] || unset 'watch[k]'; done
  watch=("${watch[@]}")
  [ "$done" != "$osc_pid" ] || osc_pid=
}
# run a block deck's step in the background once a slot is free
block() {  # block FUNCTION
  while [ $((${#watch[@]} - (osc_pid ? 1 : 0))) -ge "$slots" ]; do reap; done
  "$1" & watch+=($!)
}

# filters, cal ties and vm
lf() { spice lf.sp lf_done; "$bin/params" lf lf.log > lf.records; }

# pump I-V
pump_iv() { spice pump_iv.sp pump_iv_done; "$bin/params" iv iv.txt "$vdd" > iv.records; }

# PFD overlap and offset
pfd() {
  spice pfd.sp pfd_wave_done
  "$bin/pfd_meas" pfd_wave.txt "$vdd" 0.7e-9 > pfd.meas || { cat pfd.meas >&2; exit 1; }
  "$bin/params" pfd pfd.meas > pfd.records
}

# divider delay and first edge
div() { spice div.sp div_wave_done; "$bin/params" div div.txt "$vdd" > div.records; }

# a block bench deck in its own folder, since its decks call tools three folders up
ln -sfn "$bin" bin
block_deck() {  # block_deck NAME [DONE_NAME]
  local deck=b/$1/run
  echo "params: $1.sp" >&2
  mkdir -p $deck
  cp header.spice cells.spice $deck/
  cp "$root/benches/blocks/$1.sp" $deck/deck.sp
  (cd $deck && slot ngspice -b deck.sp > deck.log 2>&1) || { echo "params: ngspice failed on $1.sp (see $run/$deck/deck.log)" >&2; exit 1; }
  if grep -Eq '^(Error|ERROR)|Timestep too small|simulation\(s\) aborted|failed!' $deck/deck.log; then
    echo "params: $1.sp did not run clean (see $run/$deck/deck.log)" >&2; exit 1
  fi
  [ -z "${2:-}" ] || grep -q "^$2 = 1" $deck/deck.log || { echo "params: $1.sp stopped early (see $run/$deck/deck.log)" >&2; exit 1; }
}

# pump start-up
pump_start() { block_deck pump_start; "$bin/params" startup b/pump_start/run/deck.log > startup.records; }

# band current start-up
band_start() {
  block_deck band_start band_start_done
  "$bin/params" bandstart b/band_start/run/band_start.txt > bandstart.records
  echo "params: band current start-up, $(grep -E '^band_short(_dip)?_pct = ' b/band_start/run/deck.log | paste -sd ' ')" >&2
}

# The loop bench's step starts in lock on a fitted oscillator, so without the osc bench the
# oscillator's start-up is left out with its table.
records="lf iv pfd div startup"
[ "$osc_dir" = none ] || records="$records bandstart"

# the longest deck first (band_start's 13.6 us at 1 ns steps)
[ "$osc_dir" = none ] || block band_start
block pfd
block div
block pump_start
block lf
block pump_iv
while [ ${#watch[@]} -gt 0 ]; do reap; done
for name in $records; do
  [ -s $name.records ] || { echo "params: no $name records" >&2; exit 1; }
  cat $name.records >> $out
done

# oscillator over the whole rail
if [ "$osc_dir" = none ]; then
  echo "params: no osc table; osc records left out" >&2
elif [ -n "$osc_dir" ]; then
  echo "params: osc table from $osc_dir" >&2
else
  osc_dir=$run/osc
  echo "params: osc bench in $osc_dir" >&2
  mkdir -p "$osc_dir"
  cp header.spice cells.spice "$osc_dir/"
  bash "$root/benches/osc/run.sh" "$osc_dir" 1 table > "$osc_dir/osc.out"
fi
if [ "$osc_dir" != none ]; then
  "$bin/params" osc "$osc_dir/tune3.dat" "$vdd" >> $out
  "$bin/params" ring "$osc_dir/ring.dat" >> $out
fi

# write the file whole or not at all
{
  echo "# loop model parameters, written by benches/model/params.sh from block benches at this corner"
  echo "corner $corner"
  echo "temp $temp"
  echo "vdd $vdd"
  echo "ndiv 16"
  cat $out
} > params.tmp
mv params.tmp params.txt
rm -f $out
echo "params: wrote $run/params.txt" >&2

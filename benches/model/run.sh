#!/bin/bash
# Model bench: parameters from block benches at the corner, then the loop model
# Usage: benches/model/run.sh RUN_DIR [OSC_DIR]
# RUN_DIR holds header.spice and cells.spice. Note that rj_ps is an estimate from the ring's ISF
# and the blocks' .noise on the noise basis of benches/noise/run.sh; rj_default_ps is the same
# estimate on BSIM-CMG's default noise parameters.
# phase_noise.dat holds the output phase noise by source at 4.0 GHz, for the plot.
set -euo pipefail
run=$(cd "${1:?usage: benches/model/run.sh RUN_DIR [OSC_DIR]}" && pwd)
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
bin=$root/build/bin
for f in "$bin/dolmen_model" "$bin/dolmen_logic_bench" "$bin/model_figures" "$bin/isf" "$bin/noise"; do
  [ -x "$f" ] || { echo "model: missing $f (make tools)" >&2; exit 1; }
done

. "$here/../lib.sh"
stop_runs_on_exit
# wait until PID has ended; stop at the first run that fails, whichever it is
declare -A ended
await() {  # await PID NAME
  local done
  while [ -z "${ended[$1]:-}" ]; do
    wait -n -p done || { echo "model: a run failed while waiting for the $2" >&2; exit 1; }
    ended[$done]=1
  done
}

# the corner's temperature as params.sh reads it, and the tables' 50 K away, upward unless that
# leaves the range
temp=${SIGNOFF_TEMP:-$(sed -n 's/^\.temp *\([0-9.eE+-]*\).*/\1/p' "$run/header.spice" | head -1)}
[ -n "$temp" ] || { echo "model: no temp in header.spice" >&2; exit 1; }
other=$(awk -v t="$temp" 'BEGIN { print (t + 50 <= 125) ? t + 50 : t - 50 }')

# Both osc tables take the osc bench's own step, 2 ps at every corner: at least 62 steps a cycle
# at the highest ring point (8.04 GHz at ff -40 C).

# MODEL_JOBS ngspice runs at most (default 4): the parameters at this corner first (the osc bench
# beside the block decks), then the noise benches (two) beside the tables 50 K away (the rest).
slots=${MODEL_JOBS:-4}
[[ "$slots" =~ ^[1-9][0-9]*$ ]] && [ "$slots" -ge 3 ] || { echo "model: MODEL_JOBS must be 3 or more, got '$slots'" >&2; exit 1; }
PARAMS_JOBS=$slots bash "$here/params.sh" "$run" ${2:+"$2"} & params_pid=$!
await $params_pid "parameters at $temp C"
cd "$run"
[ "$(awk '$1 == "temp" { print $2 }' params.txt)" = "$temp" ] || { echo "model: params.txt is not at $temp C" >&2; exit 1; }

# the logic's scenarios on this corner's parameters
echo "model: logic scenarios on params.txt" >&2
"$bin/dolmen_logic_bench" params.txt > logic.out 2> logic.log \
  || { tail -5 logic.log >&2; echo "model: logic scenarios failed to run" >&2; exit 1; }
grep '^scenario .*: FAIL' logic.log >&2 || true
run_count=$(sed -n 's/^scenarios_run = \([0-9][0-9]*\)$/\1/p' logic.out)
fail_count=$(sed -n 's/^scenarios_failed = \([0-9][0-9]*\)$/\1/p' logic.out)
[ -n "$run_count" ] && [ -n "$fail_count" ] || { echo "model: no scenario counts in logic.out" >&2; exit 1; }
echo "logic_scenarios = $run_count"
echo "logic_failures = $fail_count"

echo "model: noise benches beside the tables at $other C" >&2
bash "$root/benches/noise/run.sh" "$run" "$run/params.txt" > noise.out & noise_pid=$!
bash "$here/params_at.sh" tables "$run" "$other" $((slots - 2)) & at_pid=$!
await $at_pid "tables at $other C"
bash "$here/params_at.sh" merge "$run" "$other" params_$other.txt
if awk -v a="$temp" -v b="$other" 'BEGIN { exit !(a < b) }'; then
  cool=params.txt; hot=params_$other.txt
else
  cool=params_$other.txt; hot=params.txt
fi

# cold starts across the reference range
args=()
for fref in 225e6 250e6 275e6; do
  echo "model: cold start at $fref Hz" >&2
  "$bin/dolmen_model" cold params.txt $fref > cold_$fref.out 2> cold_$fref.log \
    || { tail -5 cold_$fref.log >&2; echo "model: cold start at $fref Hz failed" >&2; exit 1; }
  args+=(cold $fref cold_$fref.out)
done
for fref in 225e6 275e6; do
  echo "model: sampled loop at $fref Hz" >&2
  "$bin/dolmen_model" ac params.txt $fref > ac_$fref.out 2> ac_$fref.log \
    || { tail -5 ac_$fref.log >&2; echo "model: ac at $fref Hz failed" >&2; exit 1; }
  args+=(ac $fref ac_$fref.out)
done

# lock through a 50 K ramp in 200 us
# The coarse path's tracking error grows with the rate, but the window left at the end does not.
for fref in 225e6 250e6 275e6; do
  echo "model: 50 K ramp from $cool to $hot at $fref Hz" >&2
  "$bin/dolmen_model" drift $cool $hot $fref --ramp-us 200 --out drift_$fref.dat > drift_$fref.out 2> drift_$fref.log \
    || { tail -5 drift_$fref.log >&2; echo "model: drift at $fref Hz failed" >&2; exit 1; }
  args+=(drift $fref drift_$fref.out)
done
"$bin/model_figures" "${args[@]}"

# random jitter through the sampled loop at 250 MHz
await $noise_pid "noise benches"
cat noise.out
echo "model: random jitter estimate on the noise basis, then on BSIM-CMG's defaults (the kit's cards carry none)" >&2
"$bin/dolmen_model" rj params.txt noise/noise.txt 250e6 phase_noise.dat 2> rj.log \
  || { tail -5 rj.log >&2; echo "model: rj failed" >&2; exit 1; }
"$bin/dolmen_model" rj params.txt noise/default/noise.txt 250e6 > rj_default.out 2> rj_default.log \
  || { tail -5 rj_default.log >&2; echo "model: rj on the defaults failed" >&2; exit 1; }
sed 's/^rj_/rj_default_/' rj_default.out

# supply jitter: the source's .ac into held vr at the noise benches' operating point and ring
# slope, the taps' own term from two short ring runs, then the loop at 250 MHz
# The ring runs at 1 ps at ff, where 2 ps collapses as it starts (srcsupply bench).
echo "model: supply rejection at 4.0 GHz and supply jitter" >&2
mkdir -p supply
cp header.spice cells.spice supply/
vdd=$(sed -n 's/^\.param vdd *= *\([0-9.eE+-]*\).*/\1/p' header.spice | head -1)
band=$(awk '$1 == "band" { print $3 }' noise/op.out)
vc=$(awk '$1 == "vc_v" { print $3 }' noise/op.out)
vm=$(awk '$1 == "vm" { print $2 }' params.txt)
vr=$(awk '!/^#/ { s += $10; n++ } END { if (n) printf "%.4f", s / n }' noise/snap.txt)
kvr=$(awk '$1 == "kvr_ghz_per_ma" { print $3 * 1e12 }' noise.out)
f0=$(awk '$1 == "isf_f_ghz" { print $3 * 1e9 }' noise.out)
[ -n "$vdd" ] && [ -n "$band" ] && [ -n "$vc" ] && [ -n "$vm" ] && [ -n "$vr" ] && [ -n "$kvr" ] && [ -n "$f0" ] \
  || { echo "model: no vdd, band, vc, vm, vr, ring slope or f0 for the supply deck" >&2; exit 1; }
step=2p
[ "$(awk '$1 == "corner" { print $2 }' params.txt)" != ff ] || step=1p
sed -e "s/@VC@/$vc/; s/@VF@/$vm/; s/@VR@/$vr/; s/@KVR@/$kvr/; s/@F0@/$f0/; s/@STEP@/$step/g" \
    $(for k in 0 1 2 3 4; do echo "-e s/@B$k@/$( (( (band >> k) & 1 )) && echo "$vdd" || echo 0)/"; done) \
    "$here/supply.sp" > supply/supply.sp
( cd supply && SPICE_USERINIT_DIR=${SPICE_USERINIT_DIR:-$root/build/spice} slot ngspice -b supply.sp > supply.log 2>&1 ) \
  || { tail -5 supply/supply.log >&2; echo "model: ngspice failed on supply.sp" >&2; exit 1; }
if grep -Eq '^(Error|ERROR)|Timestep too small|simulation\(s\) aborted|failed!' supply/supply.log || ! grep -q '^supply_done = 1' supply/supply.log; then
  echo "model: supply.sp did not run clean (see $run/supply/supply.log)" >&2; exit 1
fi
grep -E '^supply_taps_dc_per_v = ' supply/supply.log
awk 'NF == 4 { print $1, $2, $4 }' supply/rej.dat > supply/rejection.txt
"$bin/dolmen_model" sj params.txt supply/rejection.txt 250e6 > sj.out 2> sj.log \
  || { tail -5 sj.log >&2; echo "model: sj failed" >&2; exit 1; }
cat sj.out

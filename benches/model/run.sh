#!/bin/bash
# Model bench: parameters from block benches at the corner, then the loop model
# Usage: benches/model/run.sh RUN_DIR [OSC_DIR]
# RUN_DIR holds header.spice and cells.spice. Note that rj_ps is an estimate from the ring's ISF
# and the blocks' .noise with BSIM-CMG's default noise parameters.
# phase_noise.dat holds the output phase noise by source at 4.0 GHz, for the plot.
set -euo pipefail
run=$(cd "${1:?usage: benches/model/run.sh RUN_DIR [OSC_DIR]}" && pwd)
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
bin=$root/build/bin
for f in "$bin/dolmen_model" "$bin/model_figures" "$bin/isf" "$bin/noise"; do
  [ -x "$f" ] || { echo "model: missing $f (make tools)" >&2; exit 1; }
done

# parameters at this corner
bash "$here/params.sh" "$run" ${2:+"$2"}
cd "$run"

# tables 50 K away, upward unless that leaves the range
temp=$(awk '$1 == "temp" { print $2 }' params.txt)
[ -n "$temp" ] || { echo "model: no temp record in params.txt" >&2; exit 1; }
other=$(awk -v t="$temp" 'BEGIN { print (t + 50 <= 125) ? t + 50 : t - 50 }')
bash "$here/params_at.sh" "$run" "$other" params_$other.txt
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
echo "model: noise benches" >&2
bash "$root/benches/noise/run.sh" "$run" "$run/params.txt"
echo "model: random jitter estimate (from BSIM-CMG's default noise parameters; the kit's cards carry none)" >&2
"$bin/dolmen_model" rj params.txt noise/noise.txt 250e6 phase_noise.dat 2> rj.log \
  || { tail -5 rj.log >&2; echo "model: rj failed" >&2; exit 1; }

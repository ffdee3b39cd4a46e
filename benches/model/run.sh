#!/bin/bash
# Model bench: parameters from block benches at the corner, then the loop model
# Usage: benches/model/run.sh RUN_DIR [OSC_DIR]
# RUN_DIR holds header.spice and cells.spice (benches/run.sh or benches/block.sh make them).
# Prints lock_us (worst of 225, 250 and 275 MHz), bw_min_mhz, bw_max_mhz, pm_min_deg and the
# figures of each reference, the drift figures (a locked loop under a 50 K rise of die
# temperature, the oscillator and pump tables also taken 50 K from the corner's temperature and
# inside -40 to 125 C), then the noise benches' figures and rj_ps (random jitter, 1 to
# 100 MHz at 4.0 GHz, an estimate from the ring's ISF and the blocks' .noise with BSIM-CMG's
# default noise parameters) with rj by source, as name = number; exits non-zero when any step
# fails. Writes phase_noise.dat, the output phase noise by source at 4.0 GHz, for the plot.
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

# tables 50 K away from the corner's temperature, upward unless that leaves the range
temp=$(awk '$1 == "temp" { print $2 }' params.txt)
[ -n "$temp" ] || { echo "model: no temp record in params.txt" >&2; exit 1; }
other=$(awk -v t="$temp" 'BEGIN { print (t + 50 <= 125) ? t + 50 : t - 50 }')
bash "$here/params_at.sh" "$run" "$other" params_$other.txt
if awk -v a="$temp" -v b="$other" 'BEGIN { exit !(a < b) }'; then
  cool=params.txt; hot=params_$other.txt
else
  cool=params_$other.txt; hot=params.txt
fi

# cold starts at the ends and middle of the reference range, loop figures at both ends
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

# lock through the temperature ramp: 50 K in 200 us (0.25 K/us); the coarse path's tracking
# error grows with the rate, while the window left at the end does not depend on it
for fref in 225e6 250e6 275e6; do
  echo "model: 50 K ramp from $cool to $hot at $fref Hz" >&2
  "$bin/dolmen_model" drift $cool $hot $fref --ramp-us 200 --out drift_$fref.dat > drift_$fref.out 2> drift_$fref.log \
    || { tail -5 drift_$fref.log >&2; echo "model: drift at $fref Hz failed" >&2; exit 1; }
  args+=(drift $fref drift_$fref.out)
done
"$bin/model_figures" "${args[@]}"

# random jitter: the noise benches at this corner, through the sampled loop at 250 MHz
echo "model: noise benches" >&2
bash "$root/benches/noise/run.sh" "$run" "$run/params.txt"
echo "model: random jitter estimate (from BSIM-CMG's default noise parameters; the kit's cards carry none)" >&2
"$bin/dolmen_model" rj params.txt noise/noise.txt 250e6 phase_noise.dat 2> rj.log \
  || { tail -5 rj.log >&2; echo "model: rj failed" >&2; exit 1; }

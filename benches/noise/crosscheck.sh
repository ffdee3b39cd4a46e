#!/bin/bash
# Jitter cross-check: settling run with seeded oscillator noise
# Usage: benches/noise/crosscheck.sh MODEL_RUN_DIR [TSTOP]
# MODEL_RUN_DIR is a model bench's run folder of this call. The settling run gets the ring,
# source and bias noise as seeded trrandom frequency sequences sized from the noise benches,
# and the rms of the PFD-input error over its second part is set beside the model's estimate
# of the same sources. Outside CI, because it takes about an hour at tt.
set -euo pipefail
run=$(cd "${1:?usage: benches/noise/crosscheck.sh MODEL_RUN_DIR [TSTOP]}" && pwd)
tstop=${2:-1.2u}
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
bin=$root/build/bin
for f in "$run/header.spice" "$run/cells.spice" "$run/params.txt" "$run/noise/noise.txt" \
         "$bin/dolmen_model" "$bin/loopprep" "$bin/loopmeas" "$bin/noise"; do
  [ -e "$f" ] || { echo "crosscheck: missing $f" >&2; exit 1; }
done
export SPICE_USERINIT_DIR=${SPICE_USERINIT_DIR:-$root/build/spice}
say() { echo "crosscheck: $*" >&2; }
spice() {  # spice DECK LOG
  ngspice -b "$1" > "$2" 2>&1 || { tail -5 "$2" >&2; say "ngspice failed on $1"; exit 1; }
  if grep -Eq '^(Error|ERROR)|Timestep too small|simulation\(s\) aborted|failed!|IC on non-existent node' "$2"; then
    grep -E '^(Error|ERROR)|Timestep too small|aborted|failed!|IC on non-existent' "$2" | head -3 >&2
    say "$1 did not run clean (see $PWD/$2)"; exit 1
  fi
}
calc() { awk "BEGIN { printf \"%.9g\", $1 }"; }

mkdir -p "$run/xcheck"
cd "$run/xcheck"
cp ../header.spice ../cells.spice .
vdd=$(sed -n 's/^\.param vdd *= *\([0-9.eE+-]*\).*/\1/p' header.spice | head -1)

# operating point and gains at 4.0 GHz
"$bin/dolmen_model" ac ../params.txt 250e6 > op.out 2> op.log
get() { awk -v k="$1" '$1 == k {print $3}' op.out; }
band=$(get band); vc=$(get vc_v); kf=$(calc "$(get kf_mhz_per_v) * 1e6"); kc=$(calc "$(get kc_mhz_per_v) * 1e6")
vm=$(awk '$1 == "vm" {print $2}' ../params.txt)
b=(); for k in 0 1 2 3 4; do b+=("$(( (band >> k) & 1 ))"); done
say "band $band, vc $vc V, vf $vm V, kc $kc, kf $kf Hz/V"

# noise sizes at 1 and 10 MHz
sphi() { awk -v n="$1" -v f="$2" '$1 == "phase" && $2 == n && $3 + 0 == f + 0 {print $4}' ../noise/noise.txt; }
# Keep the sequence step off the reference grid. A 0.4 ns step put a trrandom breakpoint on a
# reference edge and stopped the run with timestep too small in a PFD flip-flop.
ts=0.4013e-9
for name in ring source bias; do
  for f in 1e6 1e7; do [ -n "$(sphi $name $f)" ] || { say "no $name record at $f Hz"; exit 1; }; done
done
white=$(calc "($(sphi ring 1e7) + $(sphi source 1e7)) * 1e14")
read -r b0 fb <<< "$(awk -v s1="$(sphi bias 1e6)" -v s10="$(sphi bias 1e7)" 'BEGIN {
  b1 = s1 * 1e12; b10 = s10 * 1e14; r = b1 / b10; u = (r - 1) / (1e14 - r * 1e12)
  if (u <= 0) { print "bad"; exit 1 } printf "%.6g %.6g\n", b1 * (1 + 1e12 * u), 1 / sqrt(u) }')"
sw=$(calc "sqrt($white / (2 * $ts))"); sb=$(calc "sqrt($b0 / (2 * $ts))")
say "white $white Hz2/Hz (sigma $sw Hz); bias $b0 Hz2/Hz below $fb Hz (sigma $sb Hz); seed from the header"

# presets
sed -e "s/@VC0@/$vc/g; s/@VR0@/0.4/; s/@B0@/${b[0]}/; s/@B1@/${b[1]}/; s/@B2@/${b[2]}/; s/@B3@/${b[3]}/; s/@B4@/${b[4]}/" \
    "$root/benches/loop/prep.sp" > prep.sp
say "presets"
spice prep.sp prep.log
"$bin/loopprep" pre prep_all.txt > pre.dat
"$bin/loopprep" ic pre.dat --drop xtop.xosc "xtop.vc=$vc" "xtop.xcore.dumpc=$vc" > xcheck.ic

# settling deck, noisy oscillator
sed '/^xosc /s/ dolmen_osc$/ dolmen_osc_behav/' "$root/circuits/dolmen_top.sp" > dolmen_top_behav.sp
grep -q '^xosc .* dolmen_osc_behav$' dolmen_top_behav.sp || { say "no xosc line to swap"; exit 1; }
tcl=$(calc "6e-9 + 25e-12 + 4e-9 * 0.05 / 6.283185307")
# Save only what is read, because every node of a microsecond run filled 6 GB by its middle (tt).
keep=".save v(refb) v(fdiv) v(xtop.vf) v(xtop.vc) vsup#branch"
behav=".include $here/osc_noise.sp\n.param osc_f0=4e9 osc_vc0=$vc osc_vf0=$vm osc_kc=$kc osc_kf=$kf\n.param noise_ts=$ts noise_sw=$sw noise_sb=$sb noise_fb=$fb"
sed -e "s/@B0@/${b[0]}/; s/@B1@/${b[1]}/; s/@B2@/${b[2]}/; s/@B3@/${b[3]}/; s/@B4@/${b[4]}/" \
    -e "s/@TSTOP@/$tstop/g; s/@TEN@/$tcl/g; s/@TDR@/$tcl/g; s/@TREF0@/2n/; s/@TPWR0@/0/" \
    -e "s/@TMAX@/4p/; s/@VDD@/$vdd/g; s/@OUT@/xcheck.dat/; s|@SAVE@|v(refb) v(fdiv) v(xtop.vf) v(xtop.vc)|" \
    -e "s|@BEHAV@|$behav|; s|@EXTRA@|$keep|" -e "s/^\.include ic.spice/.include xcheck.ic/" \
    -e "s/^\.include dolmen_top.sp/.include dolmen_top_behav.sp/" "$root/benches/loop/loop.sp" > xcheck.sp
say "settling run with seeded noise, $tstop"
spice xcheck.sp xcheck.log

# jitter over the second half, against the model
"$bin/loopmeas" xcheck.dat "$vdd" "$tcl" cycles.dat > settle.out
from_ns=$(awk -v t="$tstop" 'BEGIN { u = t; sub(/u$/, "", u); print (t ~ /u$/ ? u * 1e3 : t * 1e9) / 3 }')
"$bin/noise" jitter cycles.dat "$from_ns" | sed 's/^/xcheck_/'
# model band: 1/window to half the reference rate
f1=$(calc "1 / (($(awk -v t="$tstop" 'BEGIN { u = t; sub(/u$/, "", u); print (t ~ /u$/ ? u * 1e3 : t * 1e9) }') - $from_ns) * 1e-9)")
grep -E '^phase (ring|source|bias) ' ../noise/noise.txt > injected.txt
"$bin/dolmen_model" rj ../params.txt injected.txt 250e6 model_pn.dat "$f1" 125e6 2> rj.log | sed 's/^/xcheck_model_/'
echo "xcheck_model_from_mhz = $(calc "$f1 / 1e6")"

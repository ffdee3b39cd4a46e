#!/bin/bash
# Noise benches: ring ISF, .noise of the loop's sources
# Usage: benches/noise/run.sh RUN_DIR PARAMS
# PARAMS is the loop model's parameter file of the same corner, for the 4.0 GHz operating point
# and the PFD's reset overlap. The kit's model cards carry no noise parameters, so the .noise
# decks run twice: on the noise basis below (noise/noise.txt) and on BSIM-CMG's defaults
# (noise/default/noise.txt). Every figure is an estimate.
set -euo pipefail
run=$(cd "${1:?usage: benches/noise/run.sh RUN_DIR PARAMS}" && pwd)
params=$(cd "$(dirname "${2:?usage: benches/noise/run.sh RUN_DIR PARAMS}")" && pwd)/$(basename "$2")
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
bin=$root/build/bin
. "$here/../lib.sh"
for f in "$run/header.spice" "$run/cells.spice" "$params" "$bin/isf" "$bin/noise" "$bin/dolmen_model"; do
  [ -e "$f" ] || { echo "noise: missing $f" >&2; exit 1; }
done
export SPICE_USERINIT_DIR=${SPICE_USERINIT_DIR:-$root/build/spice}
say() { echo "noise: $*" >&2; }

# A run that aborts can still exit 0, so read its log for errors and for the deck's last line.
spice() {  # spice DECK DONE_NAME
  local log=${1%.sp}.log
  slot ngspice -b "$1" > "$log" 2>&1 || { tail -5 "$log" >&2; say "ngspice failed on $1 (see $PWD/$log)"; return 1; }
  if grep -Eq '^(Error|ERROR)|Timestep too small|simulation\(s\) aborted|failed!' "$log"; then
    grep -E '^(Error|ERROR)|Timestep too small|aborted|failed!' "$log" | head -3 >&2
    say "$1 did not run clean (see $PWD/$log)"; return 1
  fi
  grep -q "^$2 = 1" "$log" || { say "$1 stopped early (see $PWD/$log)"; return 1; }
}
# two runs at once
pair() {  # pair DECK1 DONE1 DECK2 DONE2
  spice "$1" "$2" & local a=$!
  spice "$3" "$4" & local b=$!
  local ok=0
  wait $a || ok=1
  wait $b || ok=1
  return $ok
}
value() { awk -v k="$1" '$1 == k {print $3; exit}' "$2"; }

# Noise basis
# BSIM-CMG's flicker defaults are 100 x below BSIM4's and its channel thermal noise is the
# long-channel charge-based one, so the basis takes BSIM4's flicker defaults for each type and
# three times that thermal noise (a gamma of 2 against long-channel theory's 2/3).
basis_nmos="noia = 6.25e41 noib = 3.125e26 noic = 8.75e9 ntnoi = 3"
basis_pmos="noia = 6.188e40 noib = 1.5e25 noic = 8.75e9 ntnoi = 3"

say "the kit's model cards carry no noise parameters: the .noise decks run on the noise basis and on BSIM-CMG's defaults, both estimates"
mkdir -p "$run/noise"
cd "$run/noise"
cp ../header.spice ../cells.spice .
rm -rf noise.txt ./*.raw default
mkdir default
cp header.spice cells.spice default/

# copy the corner's cards with the basis added to each of the eight models
cards=$(sed -n 's/^\.include \(.*\/7nm_[A-Z]*\.pm\) *$/\1/p' header.spice)
[ -n "$cards" ] && [ -f "$cards" ] || { say "no model cards included in header.spice"; exit 1; }
awk -v n="$basis_nmos" -v p="$basis_pmos" '{ print }
  /^\.model / && $NF == "1" { print "+" n; ++k }
  /^\.model / && $NF == "-1" { print "+" p; ++k }
  END { exit k != 8 }' "$cards" > cards.pm || { say "$cards: expected 8 models"; exit 1; }
sed "s#^\.include .*/7nm_[A-Z]*\.pm *\$#.include $PWD/cards.pm#" header.spice > basis.spice
grep -q "^\.include $PWD/cards.pm\$" basis.spice || { say "basis.spice does not include cards.pm"; exit 1; }

# operating point at 4.0 GHz
vdd=$(sed -n 's/^\.param vdd *= *\([0-9.eE+-]*\).*/\1/p' header.spice | head -1)
"$bin/dolmen_model" ac "$params" 250e6 > op.out 2> op.log || { tail -3 op.log >&2; say "no operating point"; exit 1; }
band=$(value band op.out); vc=$(value vc_v op.out)
vm=$(awk '$1 == "vm" {print $2}' "$params")
overlap=$(awk '$1 == "pfd" {print $3}' "$params")
[ -n "$vdd" ] && [ -n "$band" ] && [ -n "$vc" ] && [ -n "$vm" ] && [ -n "$overlap" ] \
  || { say "no vdd, band, vc, vm or PFD overlap"; exit 1; }
bits=()
for k in 0 1 2 3 4; do bits+=("$(( (band >> k) & 1 ))"); done
level() { [ "$1" = 1 ] && echo "$vdd" || echo 0; }
say "band $band, vc $vc V, vf $vm V"
fill() {  # fill TEMPLATE OUT [SED...]
  local in=$1 out=$2; shift 2
  sed -e "s/@B0@/$(level "${bits[0]}")/; s/@B1@/$(level "${bits[1]}")/; s/@B2@/$(level "${bits[2]}")/" \
      -e "s/@B3@/$(level "${bits[3]}")/; s/@B4@/$(level "${bits[4]}")/; s/@VC@/$vc/g; s/@VF@/$vm/g" \
      "$@" "$here/$in" > "$out"
}

# kicks: 20 a node, 3.64 cycles apart to spread over the cycle
first=2.5e-9; spacing=0.91e-9; count=20
tstop=$(awk -v a=$first -v s=$spacing -v n=$count 'BEGIN { printf "%.4gn", (a + n * s + 1e-9) * 1e9 }')
kicks() {  # kicks NODE CHARGE > file: 2 ps triangles
  awk -v node="$1" -v q="$2" -v t0=$first -v dt=$spacing -v n=$count 'BEGIN {
    printf "Ikick 0 %s PWL(0 0", node
    for (k = 0; k < n; ++k) { t = t0 + k * dt; printf "\n+ %.6e 0 %.6e %.6e %.6e 0", t, t + 1e-12, q / 1e-12, t + 2e-12 }
    print ")" }'
}
# charges: a few % of the swing charge, more on vr
qp=0.2e-15; qv=0.5e-15
mkdir -p p0 vr
for node in p0 vr; do
  q=$qp; [ $node = vr ] && q=$qv
  cp header.spice cells.spice $node/
  kicks $node $q > $node/kicks.spice
  fill isf.sp $node/isf.sp -e "s/@TSTOP@/$tstop/; s/@OUT@/wave.dat/"
done
say "ISF: $count kicks on p0 and on vr, $tstop each"
( cd p0 && spice isf.sp isf_done ) & pp=$!
( cd vr && spice isf.sp isf_done ) & pv=$!
ok=0; wait $pp || ok=1; wait $pv || ok=1
[ $ok = 0 ] || { say "an ISF run failed"; exit 1; }
"$bin/isf" p0/wave.dat $qp $first $spacing $count isf_p0.txt snap.txt 24 > isf_p0.out
"$bin/isf" vr/wave.dat $qv $first $spacing $count isf_vr.txt > isf_vr.out
f0=$(value f_hz isf_p0.out)
echo "isf_f_ghz = $(awk -v f="$f0" 'BEGIN { printf "%.6g", f / 1e9 }')"
rm -f p0/wave.dat vr/wave.dat p0/cells.spice vr/cells.spice

# ring devices at 24 places of the cycle
awk 'BEGIN { r = 0 } /^#/ { next } { j = NR - 2; split("p0 p1 p2 p3 n0 n1 n2 n3 vr", n, " ")
  for (m = 1; m <= 9; ++m) printf "alter V%s dc = %s\n", n[m], $(m + 1)
  split("v(op) v(ov) v(op,ov)", o, " "); split("p v pv", s, " ")
  for (m = 1; m <= 3; ++m) { ++r; printf "noise %s Vp0 dec 5 1e5 1e10 1\nsetplot noise%d\nwrite ring%d_%s.raw\n", o[m], 2 * r - 1, j, s[m] } }' \
  snap.txt > snap.spice
vr=$(awk '!/^#/ { s += $10; n++ } END { printf "%.4f", s / n }' snap.txt)
top=$PWD
duty=$(awk -v o="$overlap" 'BEGIN { printf "%.6g", o * 250e6 }')

# .noise decks in DIR on HEADER, then their noise records in DIR/noise.txt
spectra() {  # spectra DIR HEADER NAME
  local dir=$1 header=$2 name=$3
  ( cd "$dir"
    rm -f noise.txt
    local inc="s#^\.include header\.spice\$#.include $header#"
    sed -e "/@SNAP@/{r $top/snap.spice" -e 'd}' -e "$inc" "$here/ring_noise.sp" > ring_noise.sp
    fill src_noise.sp src_noise.sp -e "s/@VR@/$vr/g" -e "$inc"
    fill pump_noise.sp pump_noise.sp -e "$inc"
    sed -e "$inc" "$here/lf_noise.sp" > lf_noise.sp
    sed -e "$inc" "$here/ref_noise.sp" > ref_noise.sp
    say "$name: ring, vco_src and bias (vr $vr V)"
    pair ring_noise.sp ring_noise_done src_noise.sp src_noise_done || exit 1
    say "$name: pumps, fine filter, refbuf"
    pair pump_noise.sp pump_noise_done lf_noise.sp lf_noise_done || exit 1
    spice ref_noise.sp ref_noise_done || exit 1

    local slew
    slew=$(sed -n 's/^ref_slew = \([-+0-9.eE]*\).*/\1/p' ref_noise.log)
    [ -n "$slew" ] || { say "no input slew in $dir/ref_noise.log"; exit 1; }
    "$bin/noise" ring "$f0" $top/isf_p0.txt $top/isf_vr.txt $top/snap.txt ring noise.txt || exit 1
    "$bin/noise" src "$f0" $top/isf_vr.txt src_total.raw src_own.raw noise.txt || exit 1
    "$bin/noise" pump fine "$duty" pump_fine_on.raw pump_fine_off.raw noise.txt || exit 1
    "$bin/noise" pump coarse "$duty" pump_coarse_on.raw pump_coarse_off.raw noise.txt || exit 1
    "$bin/noise" filter lf_vf.raw noise.txt || exit 1
    "$bin/noise" ref "$slew" ref_in.raw noise.txt || exit 1
    rm -f ring[0-9]*_*.raw )
}
spectra "$top" "$top/basis.spice" basis > basis.out || exit 1
spectra "$top/default" "$top/default/header.spice" default > default.out || exit 1
cat basis.out
sed 's/^/default_/' default.out

# ring figure of merit at 10 MHz, power as ring current x vr
iring=$(sed -n 's/^src_i_vr = \([-+0-9.eE]*\).*/\1/p' src_noise.log)
[ -n "$iring" ] || { say "no ring current in src_noise.log"; exit 1; }
power=$(awk -v i="$iring" -v v="$vr" 'BEGIN { printf "%.6g", i * v }')
"$bin/noise" fom "$f0" "$power" noise.txt
"$bin/noise" fom "$f0" "$power" default/noise.txt | sed -n 's/^ring_fom_db/ring_fom_default_db/p'
say "wrote $run/noise/noise.txt (basis) and $run/noise/default/noise.txt"

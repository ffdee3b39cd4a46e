#!/bin/bash
# mismatch tests
set -uo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
bin=$root/build/bin/mismatch
. "$root/tests/meas/lib.sh"

# write a cell of 2000 four-fin and 2000 one-fin devices
echo "mismatch: writing the cases into $work" >&2
{
  echo ".subckt pair a b vss"
  for i in $(seq 2000); do
    echo "N4_$i a b vss vss nmos_lvt l=20n nfin=4"
    echo "N1_$i a b vss vss nmos_lvt"
    echo "+ l=20n nfin=1"
  done
  echo ".ends"
  echo ".subckt wire a b"
  echo "R1 a b 1k"
  echo ".ends"
} > "$work/cells.sp"

# sigma scales as one over the root of the fins
echo "mismatch: known answers" >&2
"$bin" 11 15 pair:2 < "$work/cells.sp" > "$work/out.sp" 2> "$work/err" || bad "a plain run exits 0"
read -r s4 s1 m4 n <<< "$(awk '/^\.subckt pair_m0/ {on = 1} /^\.ends/ {on = 0}
  on && /delvtrand/ { match($0, /delvtrand=[-+0-9.eE]+/); v = substr($0, RSTART + 10, RLENGTH - 10) * 1000
    if ($0 ~ /nfin=4/) { a += v * v; m += v; k4++ } else { b += v * v; k1++ } }
  END { printf "%.3f %.3f %.3f %d\n", sqrt(a / k4), sqrt(b / k1), m / k4, k4 + k1 }' "$work/out.sp")"
awk -v s="$s4" 'BEGIN { exit !(s > 7.1 && s < 7.9) }' && ok "four fins: sigma $s4 mV (7.5)" || bad "four fins: sigma $s4 mV (7.5)"
awk -v s="$s1" 'BEGIN { exit !(s > 14.2 && s < 15.8) }' && ok "one fin: sigma $s1 mV (15)" || bad "one fin: sigma $s1 mV (15)"
awk -v m="$m4" 'BEGIN { exit !(m > -0.5 && m < 0.5) }' && ok "four fins: mean $m4 mV (0)" || bad "four fins: mean $m4 mV (0)"
[ "$n" = 4000 ] && ok "every device of a copy offset ($n)" || bad "every device of a copy offset ($n)"
grep -q '^\.subckt pair_m1 a b vss$' "$work/out.sp" && ok "second copy keeps the ports" || bad "second copy keeps the ports"
grep -q '^\.subckt pair a b vss$' "$work/out.sp" && ! sed -n '/^\.subckt pair /,/^\.ends/p' "$work/out.sp" | grep -q delvtrand \
  && ok "the plain cell passes unchanged" || bad "the plain cell passes unchanged"

# copies and seeds differ, a seed repeats
a=$(sed -n '/^\.subckt pair_m0/,/^\.ends/p' "$work/out.sp" | grep -o 'delvtrand=.*' | head -5)
b=$(sed -n '/^\.subckt pair_m1/,/^\.ends/p' "$work/out.sp" | grep -o 'delvtrand=.*' | head -5)
[ "$a" != "$b" ] && ok "two copies draw apart" || bad "two copies draw apart"
"$bin" 11 15 pair:2 < "$work/cells.sp" 2> /dev/null | cmp -s - "$work/out.sp" && ok "seed 11 repeats" || bad "seed 11 repeats"
"$bin" 12 15 pair:2 < "$work/cells.sp" 2> /dev/null | cmp -s - "$work/out.sp" && bad "seed 12 differs from 11" || ok "seed 12 differs from 11"

# kit lines: the offset sits before the $X comment, which ngspice drops with the rest of the line
echo "mismatch: kit cell lines" >&2
"$bin" 11 15 kit_lines < "$root/tests/cases/mismatch/kit_lines.sp" > "$work/kit.sp" 2> "$work/err" || bad "kit lines: a plain run exits 0"
sed -n '/^\.subckt kit_lines_m0/,/^\.ends/p' "$work/kit.sp" | grep '^N' > "$work/kit_devices"
n=$(wc -l < "$work/kit_devices")
before=$(grep -Ec '^[^$]* delvtrand=[-+0-9.eE]+ \$X=[0-9.]+ +\$Y=[0-9.]+$' "$work/kit_devices")
[ "$n" = 12 ] && [ "$before" = 12 ] && ok "kit lines: delvtrand before the comment on $before of $n" \
  || bad "kit lines: delvtrand before the comment on $before of $n (12)"

# a seeded kit inverter in ngspice: its output at mid input moves
echo "mismatch: a seeded kit inverter in ngspice" >&2
kit=$root/build/kit/asap7sc7p5t_R.sp
if [ ! -s "$kit" ] || ! command -v ngspice > /dev/null; then
  bad "seeded inverter: no kit netlist ($kit) or no ngspice"
else
  "$bin" 11 15 INVx1_ASAP7_75t_R < "$kit" > "$work/cells.spice" 2> "$work/err" || bad "seeded inverter: mismatch exits 0"
  "$root/benches/corner.sh" tt 25 1 > "$work/header.spice"
  cat > "$work/inv.sp" << 'DECK'
* Seeded kit inverter
.include header.spice
.include cells.spice
vdd vdd 0 0.7
vin a 0 0.35
xplain 0 vdd a yp INVx1_ASAP7_75t_R
xseeded 0 vdd a ys INVx1_ASAP7_75t_R_m0
.control
op
echo "plain_v = $&v(yp)"
echo "seeded_v = $&v(ys)"
.endc
.end
DECK
  ( cd "$work" && SPICE_USERINIT_DIR=$root/build/spice ngspice -b inv.sp > inv.log 2>&1 )
  read -r vp vs <<< "$(awk '$1 == "plain_v" { p = $3 } $1 == "seeded_v" { s = $3 } END { print p, s }' "$work/inv.log")"
  if [ -z "$vp" ] || [ -z "$vs" ]; then bad "seeded inverter: no operating point (see inv.log)"
  elif awk -v p="$vp" -v s="$vs" 'BEGIN { d = p - s; exit !(d > 0.005 || d < -0.005) }'; then
    ok "seeded inverter: $vs V against $vp V unseeded"
  else bad "seeded inverter: $vs V against $vp V unseeded (the offset was lost)"; fi
fi

# inputs that must fail
echo "mismatch: inputs that must fail" >&2
refuse() {
  local name=$1; shift
  if "$bin" "$@" < "$work/in.sp" > /dev/null 2> "$work/err"; then bad "$name: accepted"
  else ok "$name: rejected ($(head -1 "$work/err"))"; fi
}
cp "$work/cells.sp" "$work/in.sp"
refuse "cell not in the netlist" 1 15 absent
refuse "cell without devices" 1 15 wire
refuse "seed not whole" 1.5 15 pair
refuse "sigma garbled" 1 15x pair
refuse "copy count zero" 1 15 pair:0
refuse "one argument" 1
printf '.subckt odd a\nN1 a a 0 0 nmos_lvt l=20n\n.ends\n' > "$work/in.sp"
refuse "device without nfin" 1 15 odd
printf '.subckt odd a\nN1 a a 0 0 nmos_lvt l=20n nfin=2 delvtrand=0.01\n.ends\n' > "$work/in.sp"
refuse "device already offset" 1 15 odd

[ "$fails" = 0 ] && echo "mismatch: all pass" || { echo "mismatch: $fails failed"; exit 1; }

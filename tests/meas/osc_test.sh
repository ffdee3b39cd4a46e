#!/bin/bash
# Tests of the osc reduction: whole-rail table, range and span runs, and edges (build/bin/osc)
# A synthetic run folder with a known answer: the ring draws I = 1 mS (vr - 0.2 V) and runs at
# f = 20 GHz/mA x I; the source gives A(band, vc, vf) - 0.1 mS (vr - 0.4 V) with
# A = 100 uA + 5 uA band + 200 uA (vc - vm) + 20 uA (vf - vm), so
#   I* = 1 mS (vr* - 0.2),  vr* = (A + 40 uA + 200 uA) / 1.1 mS.
set -uo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
osc=$root/build/bin/osc
[ -x "$osc" ] || { echo "osc_test: $osc missing (make tools)" >&2; exit 1; }
work=$(mktemp -d)
[ -n "${KEEP:-}" ] || trap 'rm -rf "$work"' EXIT; echo "osc_test: in $work" >&2
fails=0
misses=()
vdd=0.7

check() {
  if awk -v g="$2" -v w="$3" -v t="$4" 'BEGIN { d = g - w; if (d < 0) d = -d; a = w < 0 ? -w : w;
                                              exit !(g != "" && d <= t * a) }'; then
    echo "ok   $1 = $2 (want $3)" >&2
  else
    echo "FAIL $1 = '$2' (want $3 within $4)" >&2; fails=$((fails + 1))
  fi
}
same() {
  if [ "$2" = "$3" ]; then echo "ok   $1 = '$2'" >&2; else echo "FAIL $1 = '$2' (want '$3')" >&2; fails=$((fails + 1)); fi
}

# known frequency in GHz
fknown() { awk -v b="$1" -v vc="$2" -v vf="$3" 'BEGIN { vm = 0.35; a = 100e-6 + 5e-6 * b + 200e-6 * (vc - vm) + 20e-6 * (vf - vm);
  vr = (a + 40e-6 + 200e-6) / 1.1e-3; printf "%.6f", 2e13 * 1e-3 * (vr - 0.2) * 1e-9 }'; }

# ring and check transients: a sine on p0 at the ring's f for the point's vr
echo "osc_test: writing the synthetic run folder" >&2
point() {  # point FILE VR BAND VC VF
  awk -v vr="$2" -v b="$3" -v vc="$4" -v vf="$5" 'BEGIN { i = 1e-3 * (vr - 0.2); f = 2e13 * i;
    for (k = 0; k <= 3500; ++k) { t = k * 1e-12;
      printf "%.4e %.6f %.4e %.6f %.4e %.6e %.4e %d %.4e %.4f %.4e %.4f\n", t, 0.2 + 0.2 * sin(2 * 3.14159265358979 * f * t),
        t, vr, t, i, t, b, t, vc, t, vf } }' > "$1"
}
for k in $(seq 0 10); do point "$work/ring$k" "$(awk -v k="$k" 'BEGIN { print 0.3 + 0.03 * k }')" 0 0.35 0.35; done
# checks: the vr that the source and ring meet at, for band 6 vc 0.25, band 14 vc 0.45, band 26 vc 0.3
for spec in "11 6 0.25" "12 14 0.45" "13 26 0.3"; do
  set -- $spec
  vr=$(awk -v b="$2" -v vc="$3" 'BEGIN { a = 100e-6 + 5e-6 * b + 200e-6 * (vc - 0.35); printf "%.6f", (a + 240e-6) / 1.1e-3 }')
  point "$work/chk$1" "$vr" "$2" "$3" 0.35
done
seq 0 13 | sed 's/^/osc_ring_point = /' > "$work/ring.log"

# source tables: rows "vr vr x x i" pairs as ngspice's wrdata (x inner, vr outer)
table() {  # table FILE BAND AXIS(vc|vf) X0 X1 STEP VR0 VR1 VRSTEP
  awk -v b="$2" -v ax="$3" -v x0="$4" -v x1="$5" -v dx="$6" -v r0="$7" -v r1="$8" -v dr="$9" 'BEGIN {
    for (vr = r0; vr <= r1 + 1e-9; vr += dr) for (x = x0; x <= x1 + 1e-9; x += dx) {
      vc = ax == "vc" ? x : 0.35; vf = ax == "vf" ? x : 0.35
      i = 100e-6 + 5e-6 * b + 200e-6 * (vc - 0.35) + 20e-6 * (vf - 0.35) - 1e-4 * (vr - 0.4)
      printf "%.6e %.6e %.6e %.6e %.6e %.6e\n", x, vr, x, x, x, i } }' > "$1"
}
for b in $(seq 0 31); do
  table "$work/dc$b" "$b" vc 0.2 0.5 0.025 0.2 0.65 0.025
  table "$work/df$b" "$b" vf 0.3 0.4 0.025 0.2 0.65 0.025
  table "$work/dcw$b" "$b" vc 0 0.7 0.05 0.025 0.7 0.025
  table "$work/dfw$b" "$b" vf 0 0.7 0.05 0.025 0.7 0.025
done

# both controls at a rail: the same source, except band 16 at vc = vf = vdd, which carries 11 uA
# more than the sum (I* 10 uA higher: 5.236 GHz against the sum's 5.036 GHz, -3.820 %)
for b in 0 16 31; do
  for c in 0 1; do
    for f in 0 1; do
      awk -v b="$b" -v c="$c" -v f="$f" 'BEGIN { vc = 0.7 * c; vf = 0.7 * f
        for (vr = 0.025; vr <= 0.7 + 1e-9; vr += 0.025) {
          i = 100e-6 + 5e-6 * b + 200e-6 * (vc - 0.35) + 20e-6 * (vf - 0.35) - 1e-4 * (vr - 0.4)
          if (b == 16 && c == 1 && f == 1) i += 11e-6
          printf "%.6e %.6e %.6e %.6e %.6e %d %.6e %.6e\n", vr, vc, vr, vf, vr, b, vr, i } }' > "$work/dxw$((4 * b + 2 * c + f))"
    done
  done
done

# the reduction
echo "osc_test: osc $vdd" >&2
(cd "$work" && "$osc" $vdd > osc.out 2> osc.err) || { cat "$work/osc.err" >&2; echo "FAIL osc: reduction failed" >&2; fails=$((fails + 1)); }
t3() { awk -v b="$1" -v vc="$2" -v vf="$3" '$1 == b && $2 == vc && $3 == vf {print $4}' "$work/tune3.dat"; }
check "tune3 rows" "$(grep -vc '^#' "$work/tune3.dat")" $((32 * 15 * 15)) 0
check "tune3 band 5 vc 0.7 vf 0" "$(t3 5 0.70000 0.00000)" "$(fknown 5 0.7 0)" 1e-4
check "tune3 band 5 vc 0 vf 0.7" "$(t3 5 0.00000 0.70000)" "$(fknown 5 0 0.7)" 1e-4
check "tune3 band 31 vc 0.7 vf 0.7" "$(t3 31 0.70000 0.70000)" "$(fknown 31 0.7 0.7)" 1e-4
check "tune3 band 0 vc 0 vf 0" "$(t3 0 0.00000 0.00000)" "$(fknown 0 0 0)" 1e-4
check "tune band 9 vc 0.3" "$(awk '$1 == 9 && $2 == 0.3000 {print $3}' "$work/tune.dat")" "$(fknown 9 0.3 0.35)" 1e-4
check "sum check band 16 at both rails" "$(awk '/sum check band 16 vc 0.700 vf 0.700/ {print $NF}' "$work/osc.err")" -3.820 1e-3
check "sum check band 31 at both rails" "$(awk '/sum check band 31 vc 0.700 vf 0.700/ {print $NF}' "$work/osc.err")" 0 0
check "sum check largest" "$(awk '/sum against both controls/ {print $(NF - 1)}' "$work/osc.err")" 3.820 1e-3
check "check_err_pct" "$(awk '$1 == "check_err_pct" {print $3}' "$work/osc.out")" 0 1
# Kc = 20 GHz/mA x 200 uA/V / 1.1 = 3636 MHz/V, Kf a tenth of it
check "kc_mhz_per_v" "$(awk '$1 == "kc_mhz_per_v" {print $3}' "$work/osc.out")" 3636.4 1e-3
check "kf_mhz_per_v" "$(awk '$1 == "kf_mhz_per_v" {print $3}' "$work/osc.out")" 363.64 1e-3
# f over vc 0.2..0.5 V is (1.8 + 0.1 band) / 1.1 to (3.0 + 0.1 band) / 1.1 GHz: bands 10 to 21 hold
# 3.6 GHz; band 10 at 0.5 V is counted by the least margin, band 22 at 0.2 V missed by the least
check "bands_3g6" "$(awk '$1 == "bands_3g6" {print $3}' "$work/osc.out")" 12 0
check "edge 3.6 counted band" "$(awk '!/^#/ && NR == 2 {print $2}' "$work/edges.txt")" 10 0
check "edge 3.6 counted vc" "$(awk '!/^#/ && NR == 2 {print $3}' "$work/edges.txt")" 0.5 1e-6
check "edge 3.6 counted f" "$(awk '!/^#/ && NR == 2 {print $4}' "$work/edges.txt")" 3.63636 1e-4
check "edge 3.6 missed band" "$(awk '!/^#/ && NR == 3 {print $2}' "$work/edges.txt")" 22 0
check "edge 3.6 missed vc" "$(awk '!/^#/ && NR == 3 {print $3}' "$work/edges.txt")" 0.2 1e-6

# edges mode: transients at the listed points, exact except edge0 (band 10, vc 0.5 V, predicted
# 3.636 GHz) run at 3.5 GHz: 3.896 % off and on the other side of 3.6 GHz
echo "osc_test: osc $vdd edges" >&2
k=0
while read -r fg band vc fp; do
  vr=$(awk -v b="$band" -v vc="$vc" 'BEGIN { a = 100e-6 + 5e-6 * b + 200e-6 * (vc - 0.35); printf "%.6f", (a + 240e-6) / 1.1e-3 }')
  [ $k -eq 0 ] && vr=0.375
  point "$work/edge$k" "$vr" "$band" "$vc" 0.35
  k=$((k + 1))
done < <(grep -v '^#' "$work/edges.txt")
(cd "$work" && "$osc" $vdd edges > edges.out 2> edges.err) || { cat "$work/edges.err" >&2; echo "FAIL osc edges: failed" >&2; fails=$((fails + 1)); }
check "edge_points" "$(awk '$1 == "edge_points" {print $3}' "$work/edges.out")" "$k" 0
check "edge_err_pct" "$(awk '$1 == "edge_err_pct" {print $3}' "$work/edges.out")" 3.896 1e-3
check "edge_flips" "$(awk '$1 == "edge_flips" {print $3}' "$work/edges.out")" 1 0
point "$work/edge1" 0.4 3 0.2 0.35
(cd "$work" && "$osc" $vdd edges > /dev/null 2>&1) && { echo "FAIL osc edges: accepted a transient off its point" >&2; fails=$((fails + 1)); } \
  || echo "ok   osc edges: refused a transient off its point" >&2

# a range run: ring points 2 to 5 (3.2 to 5.0 GHz) give the whole run's rows
cp -r "$work" "$work.rows"
cp "$root/benches/osc/ring.sp" "$work.rows/"
seq 3 5 | sed 's/^/osc_ring_point = /' > "$work.rows/ring.log"
check "next from points 3 to 5" "$(cd "$work.rows" && "$osc" $vdd next 2> /dev/null)" 2 0
seq 2 5 | sed 's/^/osc_ring_point = /' > "$work.rows/ring.log"
check "next from points 2 to 5" "$(cd "$work.rows" && "$osc" $vdd next 2> /dev/null | wc -w)" 0 0
(cd "$work.rows" && "$osc" $vdd rows > rows.out 2> rows.err) || { cat "$work.rows/rows.err" >&2; echo "FAIL osc rows: failed" >&2; fails=$((fails + 1)); }
for name in bands_3g6 bands_4g0 bands_4g4 gain_ratio band_4g0 kc_mhz_per_v kf_mhz_per_v; do
  check "rows $name" "$(awk -v k=$name '$1 == k {print $3}' "$work.rows/rows.out")" "$(awk -v k=$name '$1 == k {print $3}' "$work/osc.out")" 0
done
seq 3 5 | sed 's/^/osc_ring_point = /' > "$work.rows/ring.log"
(cd "$work.rows" && "$osc" $vdd rows > /dev/null 2>&1) && { echo "FAIL osc rows: accepted points above 3.6 GHz" >&2; fails=$((fails + 1)); } \
  || echo "ok   osc rows: refused points above 3.6 GHz" >&2
printf 'osc_ring_point = %s\n' 2 3 5 > "$work.rows/ring.log"
(cd "$work.rows" && "$osc" $vdd rows > /dev/null 2>&1) && { echo "FAIL osc rows: accepted a gap" >&2; fails=$((fails + 1)); } \
  || echo "ok   osc rows: refused a gap" >&2
rm -rf "$work.rows"

# a table run: tune3.dat as the whole run's, and tune.dat from its slice at mid-rail
cp -r "$work" "$work.table"
rm "$work.table"/dc[0-9]* "$work.table"/df[0-9]* "$work.table"/chk* "$work.table/tune.dat" "$work.table/tune3.dat"
seq 0 10 | sed 's/^/osc_ring_point = /' > "$work.table/ring.log"
(cd "$work.table" && "$osc" $vdd table > /dev/null 2> table.err) || { cat "$work.table/table.err" >&2; echo "FAIL osc table: failed" >&2; fails=$((fails + 1)); }
cmp -s "$work/tune3.dat" "$work.table/tune3.dat" && echo "ok   table tune3.dat as the whole run's" >&2 \
  || { echo "FAIL table tune3.dat differs from the whole run's" >&2; fails=$((fails + 1)); }
# ring.dat: the ring points by current, f = 20 GHz/mA x I, so an exponent of 1
check "table ring.dat points" "$(grep -vc '^#' "$work.table/ring.dat")" 11 0
check "table ring.dat f over I" "$(awk '!/^#/ {print $2 / $1; exit}' "$work.table/ring.dat")" 2e13 1e-4
check "table ring.dat by current" "$(awk '!/^#/ { if (n++ && $1 <= i) bad++; i = $1 } END {print bad + 0}' "$work.table/ring.dat")" 0 0
check "table ring exponent" "$("$root/build/bin/params" ring "$work.table/ring.dat" | awk '{print $2}')" 1 1e-4
check "table tune band 9 vc 0.3" "$(awk '$1 == 9 && $2 == 0.3000 {print $3}' "$work.table/tune.dat")" "$(fknown 9 0.3 0.35)" 1e-4
sed -i '/= 7$/d' "$work.table/ring.log"
(cd "$work.table" && "$osc" $vdd table > /dev/null 2>&1) && { echo "FAIL osc table: accepted a missing ring point" >&2; fails=$((fails + 1)); } \
  || echo "ok   osc table: refused a missing ring point" >&2
rm -rf "$work.table"

# a span run: each ring point at its own deck point (ring.sp's pband and pvc, vc 0 for mid-rail),
# where it runs at the whole-rail table's prediction. Points 5 to 9 are bands 8, 10, 12, 16 and 22
# at mid-rail, 2.909, 3.091, 3.273, 3.636 and 4.182 GHz, and point 10 band 31 at 0.5 V, 5.545 GHz.
echo "osc_test: osc $vdd next span and osc $vdd span" >&2
span=$work.span
mkdir "$span"
cp "$work"/dcw[0-9]* "$work"/dfw[0-9]* "$work"/dxw[0-9]* "$root/benches/osc/ring.sp" "$span/"
deck() { awk -v n="$1" '$1 == "compose" && $2 == n && $3 == "values" { for (k = 4; k <= NF; ++k) printf "%s ", $k }' "$span/ring.sp"; }
read -ra pband <<< "$(deck pband)"
read -ra pvc <<< "$(deck pvc)"
same "ring.sp bands of points 5 to 10" "${pband[*]:5:6}" "8 10 12 16 22 31"
same "ring.sp vc of points 5 to 10" "${pvc[*]:5:6}" "0 0 0 0 0 0.5"
for k in 5 6 7 8 9 10; do
  vc=${pvc[k]:-0}; [ "$vc" = 0 ] && vc=0.35
  vr=$(awk -v b="${pband[k]:-0}" -v vc="$vc" 'BEGIN { a = 100e-6 + 5e-6 * b + 200e-6 * (vc - 0.35); printf "%.6f", (a + 240e-6) / 1.1e-3 }')
  point "$span/ring$k" "$vr" "${pband[k]:-0}" "$vc" 0.35
done
# print the next ring points after POINTS, or the failure
next_span() {
  if [ $# -gt 0 ]; then printf 'osc_ring_point = %s\n' "$@" > "$span/ring.log"; else rm -f "$span/ring.log"; fi
  (cd "$span" && "$osc" $vdd next span 2> next.err) || echo "osc failed: $(tail -1 "$span/next.err")"
}
same "next span, first round" "$(next_span)" "5 6"
same "next span from points 5 and 6" "$(next_span 5 6)" "7 8 9 10"
same "next span from points 5 to 10" "$(next_span 5 6 7 8 9 10)" ""
# 3.636 GHz lies within 2 % of 3.6 GHz, so the walk stops at point 8, which runs above 3.6 GHz
same "next span from points 9 and 10" "$(next_span 9 10)" "8"
same "next span from points 8 to 10" "$(next_span 8 9 10)" "7"
same "next span from points 7 to 10" "$(next_span 7 8 9 10)" ""

# the span's tables from points 5 to 10 alone
printf 'osc_ring_point = %s\n' 5 6 7 8 9 10 > "$span/ring.log"
(cd "$span" && "$osc" $vdd span > span.out 2> span.err) || { cat "$span/span.err" >&2; echo "FAIL osc span: failed" >&2; fails=$((fails + 1)); }
check "span ring_points_osc" "$(awk '$1 == "ring_points_osc" {print $3}' "$span/span.out")" 6 0
check "span tune3 rows" "$(grep -vsc '^#' "$span/tune3.dat")" $((32 * 15 * 15)) 0
# every row whose known answer lies within 3.6 to 4.4 GHz, within 1e-4 of it: the rows off it
check "span tune3 rows off the known answer at 3.6 to 4.4 GHz" "$(awk '!/^#/ {
  a = 100e-6 + 5e-6 * $1 + 200e-6 * ($2 - 0.35) + 20e-6 * ($3 - 0.35); f = 20 * ((a + 240e-6) / 1.1e-3 - 0.2)
  if (f < 3.6 || f > 4.4) next; ++n; d = $4 - f; if (d < 0) d = -d; if (d > 1e-4 * f) ++off }
  END { if (n) print off + 0 }' "$span/tune3.dat" 2> /dev/null)" 0 0
t3s() { awk -v b="$1" -v vc="$2" -v vf="$3" '$1 == b && $2 == vc && $3 == vf {print $4}' "$span/tune3.dat" 2> /dev/null; }
check "span tune3 band 16 vc 0.35 vf 0.35" "$(t3s 16 0.35000 0.35000)" "$(fknown 16 0.35 0.35)" 1e-4
check "span tune3 band 20 vc 0.35 vf 0.35" "$(t3s 20 0.35000 0.35000)" "$(fknown 20 0.35 0.35)" 1e-4
check "span tune3 band 24 vc 0.35 vf 0.35" "$(t3s 24 0.35000 0.35000)" "$(fknown 24 0.35 0.35)" 1e-4
check "span tune3 band 10 vc 0.5 vf 0.35" "$(t3s 10 0.50000 0.35000)" "$(fknown 10 0.5 0.35)" 1e-4
check "span tune3 band 31 vc 0.2 vf 0.7" "$(t3s 31 0.20000 0.70000)" "$(fknown 31 0.2 0.7)" 1e-4
check "span tune band 20 vc 0.35" "$(awk '$1 == 20 && $2 == 0.3500 {print $3}' "$span/tune.dat" 2> /dev/null)" "$(fknown 20 0.35 0.35)" 1e-4
check "span tune band 12 vc 0.45" "$(awk '$1 == 12 && $2 == 0.4500 {print $3}' "$span/tune.dat" 2> /dev/null)" "$(fknown 12 0.45 0.35)" 1e-4

printf 'osc_ring_point = %s\n' 8 9 10 > "$span/ring.log"
(cd "$span" && "$osc" $vdd span > /dev/null 2> refuse.err) && { echo "FAIL osc span: accepted points above 3.6 GHz" >&2; fails=$((fails + 1)); }
same "osc span on points 8 to 10 (3.636 GHz up)" "$(tail -1 "$span/refuse.err")" "osc: the ring points run do not reach 3.6 and 4.4 GHz"

# a whole-rail table column whose source stays above or below the ring over all its vr fails the
# span run, and a part-1 column the same way fails the rows run
# move the current of FILE's rows at X (4th field) by DI, and print how many moved
shift_column() {
  awk -v x="$2" -v di="$3" '{ if (($4 - x) ^ 2 < 1e-12) { $6 = sprintf("%.6e", $6 + di); ++n } print }
    END { print n + 0 > "/dev/stderr" }' "$1" > "$1.new" 2> "$1.count" && mv "$1.new" "$1"
  cat "$1.count"
}
# expect a non-zero exit from MODE with the message WANT, or with MISS list a miss
no_crossing() {
  local err
  err=$( (cd "$2" && "$osc" $vdd $3 > /dev/null 2> mode.err); echo "exit $?"; tail -1 "$2/mode.err")
  if [ "${err%%$'\n'*}" != "exit 0" ] && grep -qF -- "$4" <<< "$err"; then
    echo "ok   $1: ${err//$'\n'/, }" >&2
  elif [ "${5:-}" = MISS ]; then
    echo "MISS $1: ${err//$'\n'/, } (want a non-zero exit with '$4')" >&2; misses+=("$1")
  else
    echo "FAIL $1: ${err//$'\n'/, } (want a non-zero exit with '$4')" >&2; fails=$((fails + 1))
  fi
}
printf 'osc_ring_point = %s\n' 5 6 7 8 9 10 > "$span/ring.log"
cp "$span/dcw5" "$span/dcw5.good"
check "rows of dcw5 at vc 0.7 V raised 1 mA" "$(shift_column "$span/dcw5" 0.7 1e-3)" 28 0
no_crossing "osc span, dcw5 above the ring" "$span" span "no crossing of the source and the ring within part 3's vr at band 5, vc 0.700000, vf 0.000000"
cp "$span/dcw5.good" "$span/dcw5"
check "rows of dcw5 at vc 0 lowered 1 mA" "$(shift_column "$span/dcw5" 0 -1e-3)" 28 0
no_crossing "osc span, dcw5 below the ring" "$span" span "no crossing of the source and the ring within part 3's vr at band 5, vc 0.000000, vf 0.000000"
rm -rf "$span"
# a part-1 column with no crossing in 0.2 to 0.65 V fails
cp -r "$work" "$work.part1"
seq 0 10 | sed 's/^/osc_ring_point = /' > "$work.part1/ring.log"
check "rows of dc5 at vc 0.5 V raised 1 mA" "$(shift_column "$work.part1/dc5" 0.5 1e-3)" 19 0
no_crossing "osc rows, dc5 above the ring" "$work.part1" rows "no crossing of the source and the ring within part 1's vr at band 5, vc 0.500000"
rm -rf "$work.part1"

# a missing or garbled part-3 table fails
cp -r "$work" "$work.miss"
rm "$work.miss/dfw7"
(cd "$work.miss" && "$osc" $vdd > /dev/null 2>&1) && { echo "FAIL osc: accepted a missing dfw7" >&2; fails=$((fails + 1)); } \
  || echo "ok   osc: refused a missing dfw7" >&2
cp -r "$work" "$work.cross"
rm "$work.cross/dxw67"
(cd "$work.cross" && "$osc" $vdd > /dev/null 2>&1) && { echo "FAIL osc: accepted a missing dxw67" >&2; fails=$((fails + 1)); } \
  || echo "ok   osc: refused a missing dxw67" >&2
rm -rf "$work.cross"
cp -r "$work" "$work.bad"
sed -i '40s/^ *[^ ]*/0.1x/' "$work.bad/dcw3"
(cd "$work.bad" && "$osc" $vdd > /dev/null 2>&1) && { echo "FAIL osc: accepted a garbled dcw3" >&2; fails=$((fails + 1)); } \
  || echo "ok   osc: refused a garbled dcw3" >&2
rm -rf "$work.miss" "$work.bad"

for m in "${misses[@]}"; do echo "osc_test: listed miss: $m" >&2; done
if [ "$fails" -ne 0 ]; then echo "osc_test: $fails failed" >&2; exit 1; fi
echo "osc_test: all passed; listed misses: ${#misses[@]}" >&2

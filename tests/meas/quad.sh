#!/bin/bash
# quad tests
set -uo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
bin=$root/build/bin/quad
. "$root/tests/meas/lib.sh"
near() {  # near NAME FILE KEY WANT TOL
  local got
  got=$(awk -v k="$3" '$1 == k { print $3 }' "$2")
  if [ -n "$got" ] && awk -v g="$got" -v w="$4" -v t="$5" 'BEGIN { exit !(g - w <= t && w - g <= t) }'; then
    ok "$1: $3 $got ($4)"
  else
    bad "$1: $3 ${got:-missing} ($4)"
  fi
}

# four 4 GHz clocks, 10 ps edges: phases 0 93 180 268 deg, duty 47 50 51 50.5 %; taps' supply -0.5 mA
clocks() {  # clocks PHASE90 > FILE
  awk -v p90="$1" 'BEGIN {
    T = 250e-12; tr = 10e-12; ph[0] = 0; ph[1] = p90; ph[2] = 180; ph[3] = 268
    du[0] = 0.47; du[1] = 0.50; du[2] = 0.51; du[3] = 0.505
    for (i = 0; i <= 3000; i++) {
      t = i * 1e-12; line = sprintf("%.6e", t)
      for (k = 0; k < 4; k++) {
        x = t - ph[k] / 360 * T; x -= T * int(x / T); if (x < 0) x += T
        hi = du[k] * T
        if (x < tr) v = x / tr
        else if (x < hi) v = 1
        else if (x < hi + tr) v = 1 - (x - hi) / tr
        else v = 0
        line = line sprintf(" %.6f", 0.7 * v)
      }
      print line sprintf(" %.6e", -0.5e-3)
    }
  }'
}

echo "quad: known clocks" >&2
clocks 93 > "$work/a.dat"
if "$bin" run "$work/a.dat" 0.5e-9 0.7 > "$work/a.out" 2> "$work/err"; then
  near "clocks" "$work/a.out" f_hz 4e9 1e6
  near "clocks" "$work/a.out" quad_err_deg 3 0.05
  near "clocks" "$work/a.out" phase_90_deg 93 0.05
  near "clocks" "$work/a.out" phase_270_deg 268 0.05
  near "clocks" "$work/a.out" duty_min_pct 47 0.05
  near "clocks" "$work/a.out" duty_max_pct 51 0.05
  near "clocks" "$work/a.out" taps_mw 0.35 0.001
else
  bad "clocks: rejected ($(head -1 "$work/err"))"
fi
# 90 leading: the step after it grows
clocks 85 > "$work/b.dat"
"$bin" run "$work/b.dat" 0.5e-9 0.7 > "$work/b.out" 2> /dev/null
near "90 at 85 deg" "$work/b.out" quad_err_deg 5 0.05
near "90 at 85 deg" "$work/b.out" phase_90_deg 85 0.05

# worst of two runs, both orders
echo "quad: worst of runs" >&2
printf 'f_hz = 4e9\nduty_min_pct = 47\nduty_max_pct = 51\nquad_err_deg = 3\ntaps_mw = 0.3\n' > "$work/r1.out"
printf 'f_hz = 3.6e9\nduty_min_pct = 45\nduty_max_pct = 55\nquad_err_deg = 1\ntaps_mw = 0.4\n' > "$work/r2.out"
for order in "r1 r2" "r2 r1"; do
  set -- $order
  "$bin" worst "$work/$1.out" "$work/$2.out" > "$work/w.out" 2> /dev/null || bad "worst $order: rejected"
  near "worst $order" "$work/w.out" quad_err_deg 3 1e-6
  near "worst $order" "$work/w.out" duty_min_pct 45 1e-6
  near "worst $order" "$work/w.out" duty_max_pct 55 1e-6
  near "worst $order" "$work/w.out" f_min_ghz 3.6 1e-6
  near "worst $order" "$work/w.out" f_max_ghz 4 1e-6
  near "worst $order" "$work/w.out" taps_mw 0.4 1e-6
done

# band search: I = (8 + code + 10 vc) x 10 uA, f = 1e13 x I
echo "quad: band search" >&2
source_table() {  # source_table SCALE
  awk -v s="$1" 'BEGIN { for (c = 0; c < 32; c++) for (v = 0.2; v < 0.5001; v += 0.05) printf "%d %.3f %.6e\n", c, v, s * (8 + c + 10 * v) * 1e-5 }'
}
source_table 1 > "$work/src.dat"
source_table 0.95 > "$work/src95.dat"
printf '2 0.35 %e\n15 0.35 %e\n' 1.35e9 2.65e9 > "$work/pts.dat"
got=$("$bin" pick "$work/src.dat" "$work/pts.dat" 3.95e9 0.002 0.2 0.5 2> "$work/err")
[ "$got" = "next 28 0.35000" ] && ok "pick: $got (next 28 0.35000)" || bad "pick: $got (next 28 0.35000)"
printf '28 0.35 3.951e9\n' >> "$work/pts.dat"
got=$("$bin" pick "$work/src.dat" "$work/pts.dat" 3.95e9 0.002 0.2 0.5 2> "$work/err")
[ "$got" = "done 28 0.35000" ] && ok "pick: $got (done 28 0.35000)" || bad "pick: $got (done 28 0.35000)"
got=$("$bin" match "$work/src.dat" "$work/src95.dat" 28 0.35 0.2 0.5 2> "$work/err")
[ "$got" = "30 0.35789" ] && ok "match, 5 % less current: $got (30 0.35789)" || bad "match, 5 % less current: $got (30 0.35789)"
got=$("$bin" match "$work/src95.dat" "$work/src.dat" 30 0.35789 0.2 0.5 2> "$work/err")
[ "$got" = "28 0.35000" ] && ok "match, back: $got (28 0.35000)" || bad "match, back: $got (28 0.35000)"

# tuning table from two runs: f = 1e13 x I at every band and vc
head -2 "$work/pts.dat" > "$work/pts2.dat"
"$bin" tune "$work/src.dat" "$work/pts2.dat" > "$work/tune.dat" 2> "$work/err" || bad "tune: rejected ($(head -1 "$work/err"))"
got=$(awk '$1 == 28 && $2 == 0.35 { print $3 }' "$work/tune.dat")
[ "$got" = "3.950000" ] && ok "tune: band 28 at 0.35 V: $got GHz (3.95)" || bad "tune: band 28 at 0.35 V: ${got:-missing} GHz (3.95)"
got=$(awk '$1 == 0 && $2 == 0.2 { print $3 }' "$work/tune.dat")
[ "$got" = "1.000000" ] && ok "tune: band 0 at 0.2 V: $got GHz (1.0)" || bad "tune: band 0 at 0.2 V: ${got:-missing} GHz (1.0)"
got=$(wc -l < "$work/tune.dat")
[ "$got" = 224 ] && ok "tune: $got rows (32 bands x 7 vc)" || bad "tune: $got rows (224)"

# inputs that must fail
echo "quad: inputs that must fail" >&2
refuse() {
  local name=$1; shift
  if "$bin" "$@" > /dev/null 2> "$work/err"; then bad "$name: accepted"
  else ok "$name: rejected ($(head -1 "$work/err"))"; fi
}
refuse "missing file" run "$work/none.dat" 0.5e-9 0.7
sed '200s/ [0-9.]*/ 0.3x/' "$work/a.dat" > "$work/g.dat"
refuse "garbled number" run "$work/g.dat" 0.5e-9 0.7
awk '{ $6 = ""; print }' "$work/a.dat" > "$work/c.dat"
refuse "five columns" run "$work/c.dat" 0.5e-9 0.7
refuse "too few edges after tstart" run "$work/a.dat" 2.6e-9 0.7
awk '{ $3 = 0; print }' "$work/a.dat" > "$work/s.dat"
refuse "a lane stuck low" run "$work/s.dat" 0.5e-9 0.7
refuse "vdd garbled" run "$work/a.dat" 0.5e-9 0.7V
grep -v taps_mw "$work/r1.out" > "$work/r3.out"
refuse "worst: a run without taps_mw" worst "$work/r1.out" "$work/r3.out"
printf 'quad_err_deg 3\n' > "$work/r4.out"
refuse "worst: a line without =" worst "$work/r1.out" "$work/r4.out"
refuse "pick: target out of reach" pick "$work/src.dat" "$work/pts.dat" 9e9 0.002 0.2 0.5
awk '$1 == 5 && $2 > 0.3 { $3 = 1e-6 } { print }' "$work/src.dat" > "$work/srcbad.dat"
refuse "pick: current falls with vc" pick "$work/srcbad.dat" "$work/pts.dat" 3.95e9 0.002 0.2 0.5
printf '2 0.35 2.65e9\n15 0.35 1.35e9\n' > "$work/ptsbad.dat"
refuse "pick: frequency falls with current" pick "$work/src.dat" "$work/ptsbad.dat" 3.95e9 0.002 0.2 0.5
refuse "tune: frequency falls with current" tune "$work/src.dat" "$work/ptsbad.dat"
refuse "match: no band gives the current" match "$work/src.dat" "$work/src95.dat" 31 0.5 0.2 0.5

[ "$fails" = 0 ] && echo "quad: all pass" || { echo "quad: $fails failed"; exit 1; }

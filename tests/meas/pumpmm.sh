#!/bin/bash
# pumpmm tests
set -uo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
bin=$root/build/bin/pumpmm
. "$root/tests/meas/lib.sh"
near() { awk -v a="$1" -v b="$2" -v t="$3" 'BEGIN { d = a - b; exit !(d < t && d > -t) }'; }
get() { awk -v k="$1" '$1 == k {print $3}' "$2"; }

# sweep 0.15 to 0.55 V in wrdata pairs; the awk program sets fu fd cu cd from v
sweep() {  # sweep FILE 'awk statements'
  awk "BEGIN { for (i = 0; i <= 80; i++) { v = 0.15 + 0.005 * i; fu = 3e-4; fd = 3e-4; cu = 3e-5; cd = 3e-5
    $2
    printf \"%.4f %.6e %.4f %.6e %.4f %.6e %.4f %.6e\\n\", v, fu, v, fd, v, cu, v, cd } }" > "$1"
}

# pfd FILE UP_PS DN_PS [FB_PS]: ref at 100 ps, up and dn from 150 ps, edges 20 ps wide at 0.7 V
pfd() {
  awk -v wu="$2" -v wd="$3" -v tf="${4:-100}" 'function v(t, a, b) { return t < a - 10 ? 0 : t < a + 10 ? 0.7 * (t - a + 10) / 20 : t < b - 10 ? 0.7 : t < b + 10 ? 0.7 * (b + 10 - t) / 20 : 0 }
    BEGIN { for (i = 0; i <= 400; i++) { t = i; printf "%.6e %.4f %.6e %.4f %.6e %.4f %.6e %.4f\n", t * 1e-12, v(t, 100, 300), t * 1e-12, v(t, tf, 300), t * 1e-12, v(t, 150, 150 + wu), t * 1e-12, v(t, 150, 150 + wd) } }' > "$1"
}

echo "pumpmm: writing the cases into $work" >&2
# a: coarse dn 10 % high at 0.30 V, fine up 5 % high at 0.35 V; both far off outside their ranges
sweep "$work/a.txt" 'if (i == 30) cd = 3.3e-5; if (i == 40) fu = 3.15e-4; if (i == 1) { cd = 6e-5; fd = 6e-4 } if (i == 10) fd = 9e-4'
# b: coarse up 20 % high at 0.45 V
sweep "$work/b.txt" 'if (i == 60) cu = 3.6e-5'
# c: equal currents
sweep "$work/c.txt" ''
# PFD pulses: both 50 ps; up 2 ps wider; up 2 ps narrower; fb 5 ps late; dn never ends
pfd "$work/p50.txt" 50 50
pfd "$work/p52.txt" 52 50
pfd "$work/p48.txt" 48 50
pfd "$work/late.txt" 50 50 105
pfd "$work/skew1.txt" 51 50 101
pfd "$work/open.txt" 50 400

echo "pumpmm: known answers" >&2
"$bin" 0.7 "$work/p50.txt" 7:"$work/a.txt":"$work/p50.txt" > "$work/a.out" 2> /dev/null || bad "a plain run exits 0"
near "$(get coarse_mm_pct "$work/a.out")" 9.5238 0.001 && ok "coarse 10 % dn high: 9.524 % of the mean" || bad "coarse mismatch $(get coarse_mm_pct "$work/a.out") (9.524)"
near "$(get coarse_mm_signed_pct "$work/a.out")" -9.5238 0.001 && ok "dn high is negative" || bad "coarse sign $(get coarse_mm_signed_pct "$work/a.out") (-9.524)"
near "$(get offset_signed_ps "$work/a.out")" 5.0 0.001 && ok "50 ps x 10 %: +5 ps" || bad "offset $(get offset_signed_ps "$work/a.out") (+5)"
near "$(get fine_mm_pct "$work/a.out")" 4.878 0.001 && ok "fine 5 % up high, outside points ignored" || bad "fine mismatch $(get fine_mm_pct "$work/a.out") (4.878)"
[ "$(get seeds "$work/a.out")" = 1 ] && ok "one seed counted" || bad "seeds $(get seeds "$work/a.out") (1)"

# the worst seed, in both orders
for order in "3:$work/a.txt:$work/p50.txt 9:$work/b.txt:$work/p50.txt" "9:$work/b.txt:$work/p50.txt 3:$work/a.txt:$work/p50.txt"; do
  # shellcheck disable=SC2086
  "$bin" 0.7 "$work/p50.txt" $order > "$work/ab.out" 2> /dev/null || bad "two seeds exit 0"
  near "$(get coarse_mm_pct "$work/ab.out")" 18.1818 0.001 && [ "$(get coarse_mm_seed "$work/ab.out")" = 9 ] \
    && ok "worst coarse is seed 9 ($order)" || bad "worst coarse $(get coarse_mm_pct "$work/ab.out") seed $(get coarse_mm_seed "$work/ab.out") ($order)"
  near "$(get offset_ps "$work/ab.out")" 8.3333 0.001 && near "$(get offset_signed_ps "$work/ab.out")" -8.3333 0.001 \
    && [ "$(get offset_seed "$work/ab.out")" = 9 ] && ok "worst offset -8.33 ps, seed 9 ($order)" \
    || bad "worst offset $(get offset_signed_ps "$work/ab.out") seed $(get offset_seed "$work/ab.out") ($order)"
  near "$(get fine_mm_pct "$work/ab.out")" 4.878 0.001 && [ "$(get fine_mm_seed "$work/ab.out")" = 3 ] \
    && ok "worst fine is seed 3 ($order)" || bad "worst fine seed $(get fine_mm_seed "$work/ab.out") ($order)"
done
near "$(get coarse_mm_rms_pct "$work/ab.out")" 14.5135 0.001 && ok "rms of 9.52 and 18.18 %" || bad "rms $(get coarse_mm_rms_pct "$work/ab.out") (14.514)"

# the PFD's widths: t = w_dn I_dn / I_up - w_up
echo "pumpmm: PFD widths" >&2
"$bin" 0.7 "$work/p50.txt" 1:"$work/c.txt":"$work/p52.txt" > "$work/c.out" 2> /dev/null || bad "equal currents exit 0"
near "$(get offset_signed_ps "$work/c.out")" -2 0.01 && ok "up 2 ps wider, equal currents: -2 ps" || bad "offset $(get offset_signed_ps "$work/c.out") (-2)"
near "$(get pfd_net_worst_ps "$work/c.out")" 2 0.01 && ok "PFD up - dn: 2 ps" || bad "PFD up - dn $(get pfd_net_worst_ps "$work/c.out") (2)"
near "$(get offset_pumps_ps "$work/c.out")" 0 0.01 && ok "pumps alone: 0 ps" || bad "pumps alone $(get offset_pumps_ps "$work/c.out") (0)"
near "$(get overlap_ps "$work/c.out")" 50 0.01 && ok "nominal overlap 50 ps" || bad "overlap $(get overlap_ps "$work/c.out") (50)"
"$bin" 0.7 "$work/p50.txt" 1:"$work/a.txt":"$work/p52.txt" > "$work/d.out" 2> /dev/null || bad "dn 10 % high, up 2 ps wider exits 0"
near "$(get offset_signed_ps "$work/d.out")" 3 0.01 && ok "dn 10 % high, up 2 ps wider: 55 - 52 = +3 ps" || bad "offset $(get offset_signed_ps "$work/d.out") (+3)"
near "$(get offset_pumps_ps "$work/d.out")" 5 0.01 && ok "pumps alone: 5 ps" || bad "pumps alone $(get offset_pumps_ps "$work/d.out") (5)"
"$bin" 0.7 "$work/p50.txt" 1:"$work/a.txt":"$work/p48.txt" > "$work/e.out" 2> /dev/null || bad "dn 10 % high, up 2 ps narrower exits 0"
near "$(get offset_signed_ps "$work/e.out")" 7 0.01 && ok "dn 10 % high, up 2 ps narrower: 55 - 48 = +7 ps" || bad "offset $(get offset_signed_ps "$work/e.out") (+7)"
"$bin" 0.7 "$work/p50.txt" 1:"$work/c.txt":"$work/skew1.txt" > "$work/g.out" 2> /dev/null || bad "fb 1 ps late exits 0"
near "$(get offset_signed_ps "$work/g.out")" 0 0.01 && near "$(get pfd_net_worst_ps "$work/g.out")" 0 0.01 \
  && ok "fb 1 ps late at the pins, up 1 ps wider: balanced at zero skew" || bad "offset $(get offset_signed_ps "$work/g.out") (0)"
"$bin" 0.7 "$work/p48.txt" 1:"$work/c.txt":"$work/p50.txt" > "$work/f.out" 2> /dev/null || bad "a narrow nominal exits 0"
near "$(get overlap_ps "$work/f.out")" 48 0.01 && near "$(get pfd_net_nominal_ps "$work/f.out")" -2 0.01 \
  && ok "nominal overlap is the narrower pulse: 48 ps, up - dn -2 ps" || bad "overlap $(get overlap_ps "$work/f.out") (48)"

# inputs that must fail
echo "pumpmm: inputs that must fail" >&2
must_fail() {  # must_fail LABEL ARGS...
  local label=$1; shift
  if "$bin" "$@" > "$work/f.out" 2> /dev/null; then bad "$label fails"
  elif grep -q '^ERROR' "$work/f.out"; then ok "$label fails"
  else bad "$label fails with an ERROR line"; fi
}
sed '12s/.*/0.2050 3.0e-04 0.2050 x 0.2050 3.0e-05 0.2050 3.0e-05/' "$work/a.txt" > "$work/garbled.txt"
awk '{ print $1, $2, $3, $4, $5, $6 }' "$work/a.txt" > "$work/three.txt"
awk '$1 >= 0.3' "$work/a.txt" > "$work/short.txt"
sweep "$work/zero.txt" 'if (i == 20) cu = 0'
must_fail "no seeds" 0.7 "$work/p50.txt"
must_fail "a missing file" 0.7 "$work/p50.txt" 1:"$work/none.txt":"$work/p50.txt"
must_fail "a missing PFD file" 0.7 "$work/p50.txt" 1:"$work/a.txt":"$work/none.txt"
must_fail "a garbled line" 0.7 "$work/p50.txt" 1:"$work/garbled.txt":"$work/p50.txt"
must_fail "three vectors" 0.7 "$work/p50.txt" 1:"$work/three.txt":"$work/p50.txt"
must_fail "a sweep short of the range" 0.7 "$work/p50.txt" 1:"$work/short.txt":"$work/p50.txt"
must_fail "a zero current" 0.7 "$work/p50.txt" 1:"$work/zero.txt":"$work/p50.txt"
must_fail "a bad VDD" 0 "$work/p50.txt" 1:"$work/a.txt":"$work/p50.txt"
must_fail "ref and fb 5 ps apart" 0.7 "$work/p50.txt" 1:"$work/a.txt":"$work/late.txt"
must_fail "a dn pulse that never ends" 0.7 "$work/p50.txt" 1:"$work/a.txt":"$work/open.txt"
must_fail "a nominal dn that never ends" 0.7 "$work/open.txt" 1:"$work/a.txt":"$work/p50.txt"
must_fail "a seed that is not a number" 0.7 "$work/p50.txt" x:"$work/a.txt":"$work/p50.txt"
must_fail "no PFD file" 0.7 "$work/p50.txt" 1:"$work/a.txt"
must_fail "no seed" 0.7 "$work/p50.txt" "$work/a.txt"

[ "$fails" -eq 0 ] && echo "pumpmm tests: all passed" || { echo "pumpmm tests: $fails failed"; exit 1; }

#!/bin/bash
# ISF reduction tests (build/bin/isf)
# A synthetic ring: p0 - n0 = 2 sin(2 pi f t + phi), with phi jumping at each kick by a known
# h(x) q = q (B + A cos 2 pi x), x the kick's place after the rising zero crossing. The reduction
# must give back h at every kick, its cycle mean B and rms sqrt(B^2 + A^2 / 2), and the frequency.
set -uo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
isf=$root/build/bin/isf
[ -x "$isf" ] || { echo "isf_test: $isf missing (make tools)" >&2; exit 1; }
work=$(mktemp -d)
[ -n "${KEEP:-}" ] || trap 'rm -rf "$work"' EXIT
echo "isf_test: in $work" >&2
fails=0
ok() { echo "ok   $1" >&2; }
bad() { echo "FAIL $1" >&2; fails=$((fails + 1)); }
near() {  # near NAME GOT WANT REL
  if awk -v g="$2" -v w="$3" -v r="$4" 'BEGIN { d = g - w; if (d < 0) d = -d; a = w < 0 ? -w : w; exit !(g != "" && d <= r * a) }'; then
    ok "$1 = $2 (want $3)"
  else
    bad "$1 = '$2' (want $3 within $4)"
  fi
}

# wave: f 4 GHz, 1 ps rows, 20 kicks of 0.2 fC from 2.5 ns every 1.16 ns; A = 0.02, B = 0.005 rad
echo "isf_test: writing the synthetic wave" >&2
awk 'BEGIN { f = 4e9; pi = 3.14159265358979; q = 0.2e-15; A = 0.02; B = 0.005; phi = 0; k = 0
  print "time v(p0) time v(n0) time v(vr) time v(p1) time v(p2) time v(p3) time v(n1) time v(n2) time v(n3)"
  for (i = 0; i <= 26700; ++i) { t = i * 1e-12
    if (k < 20 && t >= 2.5e-9 + k * 1.16e-9 + 1e-12) { tc = 2.5e-9 + k * 1.16e-9 + 1e-12
      c = f * tc + phi / (2 * pi); x = c - int(c); phi += B + A * cos(2 * pi * x); k++ }
    s = sin(2 * pi * f * t + phi)
    printf "%.6e %.9f %.6e %.9f %.6e 0.4 %.6e 0 %.6e 0 %.6e 0 %.6e 0 %.6e 0 %.6e 0\n", t, s, t, -s, t, t, t, t, t, t, t } }' > "$work/wave.dat"
out=$("$isf" "$work/wave.dat" 0.2e-15 2.5e-9 1.16e-9 20 "$work/tab.txt" "$work/snap.txt" 8) || bad "isf failed on a good wave"
get() { awk -v k="$1" '$1 == k {print $3}' <<< "$out"; }
near f_hz "$(get f_hz)" 4e9 1e-6
near isf_dc "$(get isf_dc)" "$(awk 'BEGIN { print 0.005 / 0.2 }')" 0.03
near isf_rms "$(get isf_rms)" "$(awk 'BEGIN { print sqrt(0.005^2 + 0.02^2 / 2) / 0.2 }')" 0.05
# every kick: h = (B + A cos 2 pi x) / q
worst=$(awk '!/^#/ { w = (0.005 + 0.02 * cos(2 * 3.14159265358979 * $1)) / 0.2e-15; d = $2 - w; if (d < 0) d = -d; if (d > m) m = d } END { print m / (0.025 / 0.2e-15) }' "$work/tab.txt")
awk -v w="$worst" 'BEGIN { exit !(w < 0.02) }' && ok "every kick within 2 % of the peak" || bad "a kick is off by $worst of the peak"
[ "$(grep -vc '^#' "$work/snap.txt")" = 8 ] && ok "eight snapshots" || bad "snapshot count"
# snapshot at x = 0 sits on the rising zero crossing: p0 = n0 = 0
awk 'NR == 2 { exit !($2 < 1e-3 && $2 > -1e-3 && $6 < 1e-3 && $6 > -1e-3) }' "$work/snap.txt" && ok "snapshot 0 on the crossing" || bad "snapshot 0 not on the crossing"

# the kicks' sign: a charge of the other sign gives h of the other sign
out=$("$isf" "$work/wave.dat" -0.2e-15 2.5e-9 1.16e-9 20 "$work/tab2.txt") || bad "isf failed with a negative charge"
near "isf_dc, charge negated" "$(get isf_dc)" "$(awk 'BEGIN { print -0.005 / 0.2 }')" 0.03

# refused inputs
"$isf" "$work/missing.dat" 0.2e-15 2.5e-9 1.16e-9 20 "$work/t.txt" 2> /dev/null && bad "missing wave accepted" || ok "missing wave refused"
sed '100s/.*/0.1 garbled/' "$work/wave.dat" > "$work/garbled.dat"
"$isf" "$work/garbled.dat" 0.2e-15 2.5e-9 1.16e-9 20 "$work/t.txt" 2> /dev/null && bad "garbled wave accepted" || ok "garbled wave refused"
awk '{ print $1, $2, $3, $4 }' "$work/wave.dat" > "$work/two.dat"
"$isf" "$work/two.dat" 0.2e-15 2.5e-9 1.16e-9 20 "$work/t.txt" 2> /dev/null && bad "two-vector wave accepted" || ok "two-vector wave refused"
awk 'NR == 1 || $1 < 5e-9' "$work/wave.dat" > "$work/short.dat"
"$isf" "$work/short.dat" 0.2e-15 2.5e-9 1.16e-9 20 "$work/t.txt" 2> /dev/null && bad "wave shorter than its kicks accepted" || ok "wave shorter than its kicks refused"
"$isf" "$work/wave.dat" 0.2e-15 2.5e-9 1.16e-9 1 "$work/t.txt" 2> /dev/null && bad "one kick accepted" || ok "one kick refused"

echo "isf_test: $fails failed" >&2
[ $fails = 0 ]

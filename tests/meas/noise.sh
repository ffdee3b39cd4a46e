#!/bin/bash
# Noise reduction tests (build/bin/noise)
# Synthetic ngspice ASCII raw spectra with known answers:
#   src:    total 1e-20 A2/Hz, own 0.4e-20 into vr, constant ISF h = 1e14 rad/C on vr, so the
#           bias's phase noise is h^2 0.6e-20 / (2 pi f)^2
#   pump:   on 1e-20, off 1e-22, duty 0.0125: 0.0125 x 1e-20 + 0.9875 x 1e-22 = 2.2375e-22
#   ring:   one device between vr and p0 (the same noise into p0 and out of vr), ISF 3e13 on p0
#           and 1e13 on vr, both constant: 8 (3e13 - 1e13)^2 S / (2 pi f)^2; the sum of the two
#           ISFs would give four times that
#   ref:    input-referred 1e-9 V/rtHz at a slew of 1e10 V/s: 1e-38 s2/Hz
#   fom:    ring phase 1e-11 rad2/Hz at 10 MHz from 4 GHz on 2 mW:
#           10 log10(0.5e-11) - 20 log10(400) + 10 log10(2) = -162.04 dB
set -uo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
noise=$root/build/bin/noise
[ -x "$noise" ] || { echo "noise_test: $noise missing (make tools)" >&2; exit 1; }
work=$(mktemp -d)
[ -n "${KEEP:-}" ] || trap 'rm -rf "$work"' EXIT
echo "noise_test: in $work" >&2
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

# raw FILE "name=density ..." : flat densities (V/rtHz) on 1e5..1e10 Hz, five points a decade
raw() {
  local file=$1; shift
  awk -v spec="$*" 'BEGIN { n = split(spec, kv, " "); np = 26
    print "Title: test"; print "Date: test"; print "Plotname: Noise Spectral Density Curves"; print "Flags: real"
    printf "No. Variables: %d\nNo. Points: %d\nVariables:\n", n + 1, np
    printf "\t0\tfrequency\tfrequency grid=3\n"
    for (k = 1; k <= n; ++k) { split(kv[k], p, "="); name[k] = p[1]; val[k] = p[2]; printf "\t%d\t%s\tvoltage-density\n", k, p[1] }
    print "Values:"
    for (i = 0; i < np; ++i) { printf " %d\t%.10e\n", i, 10 ^ (5 + i / 5); for (k = 1; k <= n; ++k) printf "\t%.10e\n", val[k] }
  }' > "$file"
}
isf() {  # isf FILE H: constant over the cycle
  awk -v h="$2" 'BEGIN { print "# x h"; for (k = 0; k < 10; ++k) print k / 10, h }' > "$1"
}
rec() { awk -v k="$1" -v n="$2" -v f="$3" '$1 == k && $2 == n && $3 + 0 == f + 0 {print $4}' "$work/out.txt"; }

isf "$work/hv.txt" 1e14
raw "$work/total.raw" "onoise_spectrum=1e-10 inoise_spectrum=1"
raw "$work/own.raw" "onoise_spectrum=$(awk 'BEGIN { print sqrt(0.4e-20) }') inoise_spectrum=1"
out=$("$noise" src 4e9 "$work/hv.txt" "$work/total.raw" "$work/own.raw" "$work/out.txt") || bad "src failed"
near src_in_1mhz "$(awk '$1 == "src_in_1mhz" {print $3}' <<< "$out")" 1e-20 1e-3
near "bias phase at 1 MHz" "$(rec phase bias 1e6)" "$(awk 'BEGIN { print 1e28 * 0.6e-20 / (2 * 3.14159265358979 * 1e6)^2 }')" 1e-3
near "source phase at 10 MHz" "$(rec phase source 1e7)" "$(awk 'BEGIN { print 1e28 * 0.4e-20 / (2 * 3.14159265358979 * 1e7)^2 }')" 1e-3

raw "$work/on.raw" "onoise_spectrum=1e-10"
raw "$work/off.raw" "onoise_spectrum=1e-11"
"$noise" pump fine 0.0125 "$work/on.raw" "$work/off.raw" "$work/out.txt" > /dev/null || bad "pump failed"
near "fine pump at 1 MHz" "$(rec fine pump_fine 1e6)" "$(awk 'BEGIN { print 0.0125e-20 + 0.9875e-22 }')" 1e-3
"$noise" pump fine 0.0125 "$work/off.raw" "$work/on.raw" "$work/out2.txt" > /dev/null
awk '$3 == 1e+06 { exit !($4 > 5e-21) }' "$work/out2.txt" && ok "pump on and off not interchangeable" || bad "pump on and off give the same answer"

isf "$work/hp.txt" 3e13
isf "$work/hv3.txt" 1e13
echo "# x p0 p1 p2 p3 n0 n1 n2 n3 vr" > "$work/snap.txt"
for j in 0 1 2 3; do
  echo "0.$((j * 2)) 0 0 0 0 0 0 0 0 0.4" >> "$work/snap.txt"
  raw "$work/ring${j}_p.raw" "onoise_spectrum=1e-11 onoise_n.xr.nm0p=1e-11 onoise_n.xr.nm0p_id=1e-11"
  raw "$work/ring${j}_v.raw" "onoise_spectrum=1e-11 onoise_n.xr.nm0p=1e-11 onoise_n.xr.nm0p_id=1e-11"
  raw "$work/ring${j}_pv.raw" "onoise_spectrum=2e-11 onoise_n.xr.nm0p=2e-11 onoise_n.xr.nm0p_id=2e-11"
done
out=$("$noise" ring 4e9 "$work/hp.txt" "$work/hv3.txt" "$work/snap.txt" "$work/ring" "$work/out.txt") || bad "ring failed"
near "ring phase at 1 MHz" "$(rec phase ring 1e6)" "$(awk 'BEGIN { print 8 * (2e13)^2 * 1e-22 / (2 * 3.14159265358979 * 1e6)^2 }')" 1e-3
near ring_devices_p0 "$(awk '$1 == "ring_devices_p0" {print $3}' <<< "$out")" 1 0

raw "$work/ref.raw" "onoise_spectrum=1 inoise_spectrum=1e-9"
"$noise" ref 1e10 "$work/ref.raw" "$work/out.txt" > /dev/null || bad "ref failed"
near "refbuf edge at 1 MHz" "$(rec ref refbuf 1e6)" 1e-38 1e-3

printf 'phase source 1e6 1\nphase ring 1e6 1e-9\nphase ring 1e8 1e-13\n' > "$work/fom.txt"
out=$("$noise" fom 4e9 2e-3 "$work/fom.txt") || bad "fom failed"
near ring_fom_db "$(awk '$1 == "ring_fom_db" {print $3}' <<< "$out")" -162.04 1e-4
near ring_fom_power_mw "$(awk '$1 == "ring_fom_power_mw" {print $3}' <<< "$out")" 2 1e-6
grep -v ring "$work/fom.txt" > "$work/fom_none.txt"
"$noise" fom 4e9 2e-3 "$work/fom_none.txt" 2> /dev/null && bad "fom without a ring record accepted" || ok "fom without a ring record refused"
sed 's/1e-13/x/' "$work/fom.txt" > "$work/fom_bad.txt"
"$noise" fom 4e9 2e-3 "$work/fom_bad.txt" 2> /dev/null && bad "garbled fom record accepted" || ok "garbled fom record refused"

# jitter: a ramp plus +-3 ps alternating from 100 ns on gives 3 ps; the rows before are left out
awk 'BEGIN { for (k = 0; k < 200; ++k) { t = 4 * k; e = (t < 100 ? 500 : 0.01 * t + (k % 2 ? 3 : -3)); print t, e, 0.35, 0.35 } }' > "$work/cycles.dat"
out=$("$noise" jitter "$work/cycles.dat" 100) || bad "jitter failed"
near "jitter rj_ps" "$(awk '$1 == "rj_ps" {print $3}' <<< "$out")" 3 0.01
near "jitter cycles" "$(awk '$1 == "cycles" {print $3}' <<< "$out")" 175 0
"$noise" jitter "$work/cycles.dat" 790 2> /dev/null && bad "jitter on 3 cycles accepted" || ok "jitter on too few cycles refused"

# refused inputs
"$noise" src 4e9 "$work/hv.txt" "$work/none.raw" "$work/own.raw" "$work/x.txt" 2> /dev/null && bad "missing raw accepted" || ok "missing raw refused"
sed 's/^\t1.0000000000e-10$/\tgarbled/' "$work/total.raw" > "$work/garbled.raw"
"$noise" src 4e9 "$work/hv.txt" "$work/garbled.raw" "$work/own.raw" "$work/x.txt" 2> /dev/null && bad "garbled raw accepted" || ok "garbled raw refused"
head -n -3 "$work/total.raw" > "$work/short.raw"
"$noise" src 4e9 "$work/hv.txt" "$work/short.raw" "$work/own.raw" "$work/x.txt" 2> /dev/null && bad "short raw accepted" || ok "short raw refused"
sed 's/^Flags: real/Flags: complex/' "$work/total.raw" > "$work/complex.raw"
"$noise" src 4e9 "$work/hv.txt" "$work/complex.raw" "$work/own.raw" "$work/x.txt" 2> /dev/null && bad "complex raw accepted" || ok "complex raw refused"
"$noise" pump fine 1.5 "$work/on.raw" "$work/off.raw" "$work/x.txt" 2> /dev/null && bad "duty 1.5 accepted" || ok "duty 1.5 refused"
"$noise" ref 0 "$work/ref.raw" "$work/x.txt" 2> /dev/null && bad "zero slew accepted" || ok "zero slew refused"
rm "$work/ring2_pv.raw"
"$noise" ring 4e9 "$work/hp.txt" "$work/hv3.txt" "$work/snap.txt" "$work/ring" "$work/x.txt" 2> /dev/null && bad "missing snapshot accepted" || ok "missing snapshot refused"

echo "noise_test: $fails failed" >&2
[ $fails = 0 ]

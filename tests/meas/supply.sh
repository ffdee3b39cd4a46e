#!/bin/bash
# supply tests
# Clocks written by awk with their edges moved by known sinusoids: A at 100 MHz gives 2 A pp;
# B at 250 MHz on a 4 GHz clock gives 20 log10(pi f0 B) dBc; A on a 5 mV tone gives 2 pi 100 MHz
# A / 5 mV of df/f per volt.
set -uo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
bin=$root/build/bin/supply
. "$root/tests/meas/lib.sh"

# clock FILE F0 A_PS B_PS STRETCH_PS_PER_NS [SKIP_EDGE]: 0.7 V clock, 60 ns, edges 2 ps wide
clock() {
  awk -v f0="$2" -v a="$3" -v b="$4" -v d="$5" -v skip="${6:--1}" 'BEGIN {
    T = 1 / f0
    for (k = 0; k * T < 60e-9; k++) {
      t0 = k * T * (1 + d * 1e-3)
      e = t0 + a * 1e-12 * sin(2 * 3.14159265358979 * 100e6 * t0) \
             + b * 1e-12 * sin(2 * 3.14159265358979 * 250e6 * t0 + 0.3)
      if (k == skip) continue
      printf "%.15e 0\n%.15e 0.7\n%.15e 0.7\n%.15e 0\n", e - 1e-12, e + 1e-12, e + T / 2 - 1e-12, e + T / 2 + 1e-12
    }
  }' > "$1"
}

echo "supply: known answers" >&2
clock "$work/a.dat" 4e9 5 0.2 0
out=$("$bin" "$work/a.dat" 0.7 10e-9 40e-9 100e6 250e6)
expect "5 ps at 100 MHz" "$out" sj_pp_ps 9.9 10.1
expect "0.2 ps at 250 MHz" "$out" spur_dbc -52.2 -51.8
expect "4 GHz" "$out" f_out_ghz 3.9999 4.0001
expect "160 edges" "$out" edges 160 160
out=$("$bin" "$work/a.dat" 0.7 10e-9 40e-9 100e6 250e6 5e-3)
expect "5 ps at 100 MHz on a 5 mV tone: 0.628 /V" "$out" tone_df_f_per_v 0.622 0.634
clock "$work/b.dat" 4e9 1 0.02 3
out=$("$bin" "$work/b.dat" 0.7 10e-9 40e-9 100e6 250e6)
expect "1 ps on a slower clock" "$out" sj_pp_ps 1.98 2.02
expect "0.02 ps on a slower clock" "$out" spur_dbc -72.2 -71.8
clock "$work/c.dat" 4e9 0 0 0
out=$("$bin" "$work/c.dat" 0.7 10e-9 40e-9 100e6 250e6)
expect "a clean clock" "$out" sj_pp_ps 0 0.001

echo "supply: inputs that must fail" >&2
refuse() {
  local name=$1; shift
  if "$bin" "$@" > /dev/null 2> "$work/err"; then bad "$name: accepted"
  else ok "$name: rejected ($(head -1 "$work/err"))"; fi
}
refuse "span of 35 ns" "$work/a.dat" 0.7 10e-9 35e-9 100e6 250e6
refuse "span past the end" "$work/a.dat" 0.7 30e-9 40e-9 100e6 250e6
refuse "missing file" "$work/none.dat" 0.7 10e-9 40e-9 100e6 250e6
refuse "VDD garbled" "$work/a.dat" 0.7V 10e-9 40e-9 100e6 250e6
clock "$work/s.dat" 4e9 5 0.2 0 80
refuse "an edge lost" "$work/s.dat" 0.7 10e-9 40e-9 100e6 250e6
sed '50s/.*/1.2e-08 x/' "$work/a.dat" > "$work/g.dat"
refuse "garbled row" "$work/g.dat" 0.7 10e-9 40e-9 100e6 250e6
refuse "tone amplitude of 0" "$work/a.dat" 0.7 10e-9 40e-9 100e6 250e6 0
refuse "five arguments" "$work/a.dat" 0.7 10e-9 40e-9 100e6

[ "$fails" = 0 ] && echo "supply: all pass" || { echo "supply: $fails failed"; exit 1; }

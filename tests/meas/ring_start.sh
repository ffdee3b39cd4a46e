#!/bin/bash
# ring_start tests
set -uo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
bin=$root/build/bin/ring_start
. "$root/tests/meas/lib.sh"

# write FILE T_END T_START T_STOP: 1 ps rows of a ring with a 1.29 ns period and 0.28 V of
# differential swing from T_START to T_STOP (ns), latched at p = n = 0.2 V outside, vr 0.27 V
write() {
  awk -v te="$2" -v t0="$3" -v t1="$4" 'BEGIN {
    for (i = 0; i <= te * 1000; i++) {
      t = i * 1e-12; d = 0
      if (t >= t0 * 1e-9 && t <= t1 * 1e-9) d = 0.14 * sin(2 * 3.14159265 * (t - t0 * 1e-9) / 1.29e-9)
      printf "%.6e %.6f %.6f %.6f\n", t, 0.2 + d, 0.2 - d, 0.27
    }
  }' > "$1"
}

echo "ring_start: writing the cases into $work" >&2
write "$work/runs.txt" 6 0.3 6
write "$work/dies.txt" 6 0.3 3
write "$work/late.txt" 6 3.5 6
write "$work/never.txt" 6 9 9

# known answers: the last 4 ns hold three rising crossings only if the ring runs through them;
# half the swing comes a twelfth of a period after the start (0.4075 ns)
echo "ring_start: known answers" >&2
out=$("$bin" "$work/runs.txt" r 4); expect "runs" "$out" osc_r 1 1; expect "runs" "$out" tstart_ns_r 0.407 0.409
out=$("$bin" "$work/dies.txt" d 4); expect "dies at 3 ns" "$out" osc_d 0 0
out=$("$bin" "$work/late.txt" l 4); expect "starts at 3.5 ns" "$out" osc_l 0 0
out=$("$bin" "$work/never.txt" n 4); expect "never starts" "$out" osc_n 0 0
grep -q tstart <<< "$out" && bad "no tstart when it never starts" || ok "no tstart when it never starts"
out=$("$bin" "$work/runs.txt" t); expect "last third by default" "$out" osc_t 0 0

# a window outside the run must fail
echo "ring_start: bad windows must fail" >&2
for w in 0 6 7 x; do
  "$bin" "$work/runs.txt" w "$w" > "$work/o" 2>&1 && ! grep -q '^Error' "$work/o" && bad "window $w fails" || ok "window $w fails"
done

echo "ring_start tests: $fails failed" >&2
exit $((fails > 0))

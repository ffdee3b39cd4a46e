#!/bin/bash
# settle tests
# Exponential settles written by awk (1 ns rows over 3 us), with the answers known in closed
# form: a step to F with time constant tau enters a band of TOL x F at tau x ln(1/TOL).
set -uo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
bin=$root/build/bin/settle
[ -x "$bin" ] || { echo "settle tests: $bin is missing (make tools)" >&2; exit 1; }
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
fails=0

# write FILE TEND_NS then pairs START FINAL TAU_NS, one vector each
write() {
  local f=$1 tend=$2; shift 2
  awk -v tend="$tend" -v spec="$*" 'BEGIN {
    n = split(spec, a, " ")
    for (t = 0; t <= tend; t += 1) {
      line = ""
      for (k = 1; k <= n; k += 3)
        line = line sprintf("%.9e %.9e ", t * 1e-9, a[k + 1] + (a[k] - a[k + 1]) * exp(-t / a[k + 2]))
      print line
    }
  }' > "$f"
}

# expect NAME OUTPUT KEY VALUE
expect() {
  local got
  got=$(sed -n "s/^$3 = //p" <<< "$2")
  if [ "$got" = "$4" ]; then echo "  pass: $1: $3 = $got" >&2
  else echo "  FAIL: $1: $3 = '$got', expected $4" >&2; fails=$((fails + 1)); fi
}

# fails NAME ARGS...: settle must exit non-zero with an ERROR line
fails_with() {
  local name=$1; shift
  if "$bin" "$@" > "$work/o" 2>&1; then
    echo "  FAIL: $name passed" >&2; fails=$((fails + 1))
  elif grep -q '^ERROR' "$work/o"; then echo "  pass: $name fails: $(head -1 "$work/o")" >&2
  else echo "  FAIL: $name failed without an ERROR line" >&2; fails=$((fails + 1)); fi
}

echo "settle tests: rising 0 -> 300e-6, tau 100 ns, 5 %; falling 0.7 -> 0.45, tau 50 ns, 0.1 %" >&2
# 100 x ln 20 = 299.6 ns; 50 x ln(0.25 / 0.00045) = 316.0 ns (the band is 0.1 % of 0.45 V)
write "$work/a.txt" 3000 0 300e-6 100 0.7 0.45 50
out=$("$bin" "$work/a.txt" t_max_ns up:0.05 vbp:0.001)
expect rise "$out" t_up_ns 299.6
expect fall "$out" t_vbp_ns 316.0
expect max "$out" t_max_ns 316.0
expect final "$out" up_final 0.0003

echo "settle tests: the same vectors in the other order" >&2
write "$work/b.txt" 3000 0.7 0.45 50 0 300e-6 100
out=$("$bin" "$work/b.txt" t_max_ns vbp:0.001 up:0.05)
expect swapped "$out" t_up_ns 299.6
expect swapped "$out" t_max_ns 316.0

echo "settle tests: a slower vector (tau 200 ns) sets the largest time" >&2
write "$work/c.txt" 3000 0 300e-6 200 0.7 0.45 50
out=$("$bin" "$work/c.txt" t_max_ns up:0.05 vbp:0.001)
expect slower "$out" t_max_ns 599.1

echo "settle tests: inputs that must fail" >&2
write "$work/d.txt" 3000 0 300e-6 1000
fails_with "still moving at the end" "$work/d.txt" t_max_ns up:0.05
fails_with "missing file" "$work/none.txt" t_max_ns up:0.05
sed '100s/.*/1e-7 nan? 1 2/' "$work/a.txt" > "$work/g.txt"
fails_with "garbled row" "$work/g.txt" t_max_ns up:0.05 vbp:0.001
fails_with "one name for two vectors" "$work/a.txt" t_max_ns up:0.05
fails_with "no tolerance" "$work/a.txt" t_max_ns up vbp:0.001
write "$work/z.txt" 3000 0 0 50
fails_with "final value zero" "$work/z.txt" t_max_ns z:0.05

echo "settle tests: $fails failed" >&2
[ "$fails" -eq 0 ]

#!/bin/bash
# div_meas tests
# Waves of an ideal /16 ripple counter written by awk (5 ps rows, 200 ps input period, edges
# of one row), with the answers known from the construction.
set -uo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
bin=$root/build/bin/div_meas
[ -x "$bin" ] || { echo "div_meas tests: $bin is missing (make tools)" >&2; exit 1; }
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
fails=0

# write FILE RESET_OUT RELEASE_PS: in starts at 400 ps; reset low to 300 ps and from 12000 to
# RELEASE_PS; every stage toggles on its input's rise and takes the reset 10 ps after rstb;
# RESET_OUT is the outs' level in reset (1 or 0)
write() {
  awk -v rs="$2" -v rel="$3" 'BEGIN {
    tin = 200; dt = 5; vdd = 0.7; d = 10; tl = 12000; tend = rel + 6000
    for (k = 1; k <= 4; k++) { q[k] = rs; tq[k] = -1 }
    inprev = 0
    for (t = 0; t <= tend; t += dt) {
      rstb = (t < 300 || (t >= tl && t < rel)) ? 0 : 1
      held = (t < 300 + d || (t >= tl + d && t < rel + d)) ? 1 : 0
      inv = (t >= 400 && ((t - 400) % tin) < tin / 2) ? 1 : 0
      if (held) { for (k = 1; k <= 4; k++) { q[k] = rs; tq[k] = -1 } }
      else {
        # a stage toggles d ps after its input rises
        if (inv && !inprev) tq[1] = t + d
        for (k = 1; k <= 4; k++)
          if (tq[k] >= 0 && t >= tq[k]) {
            tq[k] = -1; q[k] = 1 - q[k]
            if (q[k] == 1 && k < 4) tq[k + 1] = t + d
          }
      }
      inprev = inv
      printf "%g %g %g %g %g %g %g %g %g %g %g %g %g %g\n", t*1e-12, inv*vdd, t*1e-12, rstb*vdd,
        t*1e-12, q[1]*vdd, t*1e-12, q[2]*vdd, t*1e-12, q[3]*vdd, t*1e-12, q[4]*vdd, t*1e-12, (1-q[4])*vdd
    }
  }' > "$1"
}

# expect NAME OUTPUT KEY VALUE
expect() {
  local got
  got=$(sed -n "s/^$3 = //p" <<< "$2")
  if [ "$got" = "$4" ]; then echo "  pass: $1: $3 = $got" >&2
  else echo "  FAIL: $1: $3 = '$got', expected $4" >&2; fails=$((fails + 1)); fi
}

echo "div_meas tests: reset high, release 12510 ps (in rises 12600, 12800, ...)" >&2
write "$work/high.txt" 1 12510
out=$("$bin" "$work/high.txt" 0.7 1e-9 12e-9 12.51e-9 t)
# 16th rise after the release at 12600 + 15 x 200 = 15600; o4 rises 4 x 10 ps later, 15640 ps,
# and rstb crosses at 12507.5 ps: (15637.5 - 12507.5) / 200 = 15.65 periods
expect high "$out" first_rise_periods_t 15.65
expect high "$out" div_ratio_t 16
expect high "$out" count_errors_t 0
expect high "$out" reset_ok_t 1
expect high "$out" f_in_t_ok 1

echo "div_meas tests: release just before a rise (12590 ps)" >&2
write "$work/late.txt" 1 12590
out=$("$bin" "$work/late.txt" 0.7 1e-9 12e-9 12.59e-9 t)
expect late "$out" first_rise_periods_t 15.25

echo "div_meas tests: reset low (the first rise ripples through at once)" >&2
write "$work/low.txt" 0 12510
out=$("$bin" "$work/low.txt" 0.7 1e-9 12e-9 12.51e-9 t)
expect low "$out" reset_ok_t 0
expect low "$out" f_in_t_ok 0
expect low "$out" first_rise_periods_t 0.65

echo "div_meas tests: missing and garbled input must fail" >&2
for c in missing garbled short; do
  case $c in
    missing) f=$work/none.txt ;;
    garbled) f=$work/garbled.txt; sed '500s/.*/0.1 x/' "$work/high.txt" > "$f" ;;
    short) f=$work/short.txt; awk '{ $13 = ""; $14 = ""; print }' "$work/high.txt" > "$f" ;;
  esac
  if "$bin" "$f" 0.7 1e-9 12e-9 12.51e-9 t > "$work/o" 2>&1; then
    echo "  FAIL: $c input passed" >&2; fails=$((fails + 1))
  elif grep -q '^ERROR' "$work/o"; then echo "  pass: $c input fails: $(head -1 "$work/o")" >&2
  else echo "  FAIL: $c input failed without an ERROR line" >&2; fails=$((fails + 1)); fi
done

echo "div_meas tests: $fails failed" >&2
[ "$fails" -eq 0 ]

#!/bin/bash
# crossings tests
# A written case (tests/cases/crossings): five cases, one bench, figures on both sides of every
# bound, a failed run, a case not run, a ratio, a repeated name and a bound taken from tt.
set -uo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
bin=$root/build/bin/crossings
cases=$root/tests/cases/crossings
. "$root/tests/meas/lib.sh"

# row OUTPUT FIGURE: the table row of one figure, cells after the held-to text
row() { awk -F' [|] ' -v f="$2" '$1 == "| " f { out = $3; for (k = 4; k <= NF; ++k) out = out " | " $k; print out }' <<< "$1" | sed 's/ |$//'; }

# expect NAME GOT WANTED
expect() {
  if [ "$2" = "$3" ]; then echo "  pass: $1: $2" >&2
  else echo "  FAIL: $1: '$2', expected '$3'" >&2; fails=$((fails + 1)); fi
}

# fails_with NAME HOLDS RUNS: the tool must exit non-zero with an ERROR line
fails_with() {
  if "$bin" "$2" "$3" > "$work/o" 2>&1; then
    echo "  FAIL: $1 passed" >&2; fails=$((fails + 1))
  elif grep -q '^ERROR' "$work/o"; then echo "  pass: $1 fails: $(head -1 "$work/o")" >&2
  else echo "  FAIL: $1 failed without an ERROR line" >&2; fails=$((fails + 1)); fi
}

echo "crossings tests: the written case, cases tt ss cold hot rc" >&2
out=$("$bin" "$cases/holds.txt" "$cases/runs") || { echo "  FAIL: the written case did not run" >&2; exit 1; }
expect "bounds, both at the edge and past it" "$(row "$out" duty)" \
  "50 | 53 | 46.99 (miss) | run failed (exit 1) | not run"
expect "the second of a repeated name" "$(row "$out" 'src#2')" "3 | 5 | 6 (miss) | run failed (exit 1) | not run"
expect "a name repeated with one value" "$(row "$out" shown)" "7 | 7 | 7 | run failed (exit 1) | not run"
expect "a ratio, not its inverse" "$(row "$out" up/dn)" "0.1 | 0.3 (miss) | 0.2 | run failed (exit 1) | not run"
expect "a bound from tt, both sides" "$(row "$out" ir)" "500 | 440 (miss) | 560 (miss) | run failed (exit 1) | not run"
expect "a missing figure" "$(row "$out" gone)" "no figure | no figure | no figure | run failed (exit 1) | not run"
misses=$(sed -n '/^## Misses/,/^## Failures/p' <<< "$out")
expect "a crossing's misses, keyed" "$(grep -c '^| crossing_blk_cold | bench | ' <<< "$misses")" 3
expect "a corner's own misses, no key" "$(grep -c '^| - | bench | ' <<< "$misses")" 2
expect "the failures listed, a failed run once" "$(sed -n '/^## Failures/,$p' <<< "$out" | grep -c '^| [-c]')" 4
expect "the commit named" "$(grep -c 'on commit abc1234' <<< "$out")" 1

echo "crossings tests: a bound whose base run failed" >&2
cp -r "$cases/runs" "$work/base"
echo 1 > "$work/base/tt/bench/status"
out=$("$bin" "$cases/holds.txt" "$work/base")
expect "base missing" "$(row "$out" ir)" \
  "run failed (exit 1) | 440 (limit's base missing) | 560 (limit's base missing) | run failed (exit 1) | not run"

echo "crossings tests: a run that did not finish" >&2
cp -r "$cases/runs" "$work/unfinished"
echo 255 > "$work/unfinished/hot/bench/status"
out=$("$bin" "$cases/holds.txt" "$work/unfinished")
expect "did not finish" "$(row "$out" duty)" "50 | 53 | 46.99 (miss) | did not finish | not run"

echo "crossings tests: inputs that must fail" >&2
cp -r "$cases/runs" "$work/garbled"
echo "duty = fifty" >> "$work/garbled/cold/bench/figures.txt"
sed -i 's/^up = 30$/up = 3O/' "$work/garbled/ss/bench/figures.txt"
echo "= 4" >> "$work/garbled/tt/bench/figures.txt"
fails_with "a line with no name" "$cases/holds.txt" "$work/garbled"
sed -i '$d' "$work/garbled/tt/bench/figures.txt"
out=$("$bin" "$cases/holds.txt" "$work/garbled")
expect "a name repeated with another value, not a number" "$(row "$out" duty)" "50 | 53 | no figure | run failed (exit 1) | not run"
expect "a ratio's part not a number" "$(row "$out" up/dn)" "0.1 | not a number | 0.2 | run failed (exit 1) | not run"
cp -r "$cases/runs" "$work/nostatus"
rm "$work/nostatus/cold/bench/status"
fails_with "figures without a status" "$cases/holds.txt" "$work/nostatus"
cp -r "$cases/runs" "$work/nocases"
rm "$work/nocases/cases.txt"
fails_with "no cases" "$cases/holds.txt" "$work/nocases"
fails_with "no holds" "$work/none.txt" "$cases/runs"
sed 's/tt.ir\*0.9/tt.ir/' "$cases/holds.txt" > "$work/holds_bad.txt"
fails_with "a bound not understood" "$work/holds_bad.txt" "$cases/runs"

echo "crossings tests: $fails failed" >&2
[ "$fails" -eq 0 ]

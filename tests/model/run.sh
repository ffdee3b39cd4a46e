#!/bin/bash
# Model command-line tests
# Bad parameter files must fail naming their line; ac's two bandwidths must agree with the
# proportional path's closed form.
set -uo pipefail
cd "$(dirname "$0")/../.."
model=build/bin/dolmen_model
params=tests/cases/params_tt.txt
work=build/model-test
mkdir -p "$work"
failures=0

pass() { echo "  pass  $1" >&2; }
fail() { echo "  FAIL  $1" >&2; failures=$((failures + 1)); }

# must_fail NAME PATTERN FILE: ac on FILE exits non-zero and says PATTERN
must_fail() {
    local out
    if out=$("$model" ac "$3" 250e6 2>&1 >/dev/null); then
        fail "$1: accepted"
    elif grep -q -- "$2" <<< "$out"; then
        pass "$1: rejected ($out)"
    else
        fail "$1: rejected without '$2' ($out)"
    fi
}

echo "run: bad parameter files" >&2
grep -v '^lf_coarse' "$params" > "$work/no_coarse.txt"
must_fail "missing lf_coarse" "missing record 'lf_coarse'" "$work/no_coarse.txt"
grep -v '^iv coarse' "$params" > "$work/no_iv.txt"
must_fail "missing iv coarse" "missing record 'iv coarse'" "$work/no_iv.txt"
sed 's/^lf_fine \(.*\) r3 15e3/lf_fine \1 r3 15x3/' "$params" > "$work/garbled.txt"
line=$(grep -n '^lf_fine' "$work/garbled.txt" | cut -d: -f1)
must_fail "garbled r3 value" "garbled.txt:$line: not a number" "$work/garbled.txt"
sed '0,/^osc /s/^osc \([0-9]*\) \([0-9.]*\) \([0-9.]*\) .*/osc \1 \2 \3/' "$params" > "$work/short_osc.txt"
line=$(grep -n '^osc ' "$work/short_osc.txt" | head -1 | cut -d: -f1)
must_fail "osc line with three fields" "short_osc.txt:$line: 'osc' takes 4 fields" "$work/short_osc.txt"
sed 's/^pfd overlap_s/pfd overlap/' "$params" > "$work/bad_key.txt"
must_fail "misspelt pfd key" "expected 'overlap_s'" "$work/bad_key.txt"
{ cat "$params"; echo "vdd 0.7"; } > "$work/repeated.txt"
must_fail "repeated vdd" "repeated record 'vdd'" "$work/repeated.txt"
grep -v '^osc 5 0.30 ' "$params" > "$work/hole.txt"
must_fail "osc grid with a hole" "osc grid incomplete at band 5" "$work/hole.txt"
must_fail "missing file" "cannot open" "$work/none.txt"
awk '!/^iv fine 0.700 /' "$params" > "$work/short_iv.txt"
must_fail "fine I-V table short of vdd" "iv fine must run from 0 to vdd" "$work/short_iv.txt"

echo "run: step with a missing option" >&2
if "$model" step "$params" --fref 250e6 --band 9 --vc 0.345 --vf 0.3444 --cycles 10 2>/dev/null; then
    fail "step without --out: accepted"
else
    pass "step without --out: rejected"
fi

if "$model" step "$params" --fref 250e6 --band 9 --vc 0.345 --vf 0.3444 --kick-ps 2500 --cycles 10 --out "$work/k.txt" 2>/dev/null; then
    fail "step with a 2.5 ns kick at 250 MHz: accepted"
else
    pass "step with a 2.5 ns kick at 250 MHz: rejected"
fi

echo "run: ac at 4.0 GHz against the proportional path's closed form" >&2
if ! "$model" ac "$params" 250e6 > "$work/ac.txt" 2> "$work/ac.log"; then
    fail "ac did not run (see $work/ac.log)"
else
    value() { awk -v k="$1" '$1 == k && $2 == "=" { print $3 }' "$work/ac.txt"; }
    bw=$(value bw_mhz); bw_pm=$(value bw_pm_mhz); pm=$(value pm_deg); pm_pm=$(value pm_pm_deg)
    kf=$(value kf_mhz_per_v); i1=$(value i1_ua)
    # wc = Kf I1 Rp / N with Rp = 6.7 kohm; the filter's poles and the coarse zero move it by < 10 %
    closed=$(awk -v kf="$kf" -v i1="$i1" 'BEGIN { printf "%.4f", kf * 1e6 * i1 * 1e-6 * 6700 / 16 / (2 * 3.14159265) / 1e6 }')
    within() { awk -v a="$1" -v b="$2" -v r="$3" 'BEGIN { d = a - b; if (d < 0) d = -d; exit !(d <= r * b) }'; }
    if within "$bw" "$closed" 0.10; then pass "bw_mhz $bw within 10 % of Kf I1 Rp / (2 pi N) = $closed"; else fail "bw_mhz $bw against $closed"; fi
    if within "$bw_pm" "$bw" 0.10; then pass "bw_pm_mhz $bw_pm within 10 % of bw_mhz $bw"; else fail "bw_pm_mhz $bw_pm against bw_mhz $bw"; fi
    if within "$pm_pm" "$pm" 0.10; then pass "pm_pm_deg $pm_pm within 10 % of pm_deg $pm"; else fail "pm_pm_deg $pm_pm against pm_deg $pm"; fi
fi

echo "model_cli_failures = $failures"
[ "$failures" -eq 0 ]

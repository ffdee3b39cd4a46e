#!/bin/bash
# Model command-line tests
# Bad parameter files must fail naming their line, and only step may go without the start-up
# records; ac's two bandwidths must agree with the proportional path's closed form; drift must land
# vc where the moved table puts it, lag by the coarse path's ramp error with the drift's sign, and
# report lost lock when the table moves beyond the coarse reach.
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

echo "run: bad start-up records" >&2
grep -v '^band_start' "$params" > "$work/no_start.txt"
must_fail "missing band_start" "missing record 'band_start'" "$work/no_start.txt"
grep -v '^ring_exponent' "$params" > "$work/no_exponent.txt"
must_fail "missing ring_exponent" "missing record 'ring_exponent'" "$work/no_exponent.txt"
sed 's/^ring_exponent .*/ring_exponent 3.5/' "$params" > "$work/steep.txt"
line=$(grep -n '^ring_exponent' "$work/steep.txt" | cut -d: -f1)
must_fail "ring_exponent 3.5" "steep.txt:$line: ring_exponent must lie between 0 and 3" "$work/steep.txt"
sed 's/^ring_exponent .*/ring_exponent -0.7/' "$params" > "$work/negative.txt"
must_fail "ring_exponent -0.7" "ring_exponent must lie between 0 and 3" "$work/negative.txt"
awk '/^band_start 2e-08 / { held = $0; next } { print } held && /^band_start 4e-08 / { print held; held = "" }' "$params" > "$work/swapped.txt"
line=$(grep -n '^band_start 2e-08 ' "$work/swapped.txt" | cut -d: -f1)
must_fail "band_start rows out of order" "swapped.txt:$line: band_start times must rise" "$work/swapped.txt"
sed 's/^band_start 4e-08 .*/band_start 4e-08 -0.01/' "$params" > "$work/negative_ratio.txt"
must_fail "band_start ratio negative" "band_start ratio must not be negative" "$work/negative_ratio.txt"
sed 's/^band_start 4e-08 .*/band_start 4e-08 0.6x/' "$params" > "$work/garbled_start.txt"
line=$(grep -n '^band_start 4e-08 ' "$work/garbled_start.txt" | cut -d: -f1)
must_fail "garbled band_start" "garbled_start.txt:$line: not a number" "$work/garbled_start.txt"
sed 's/^band_start 4e-08 .*/band_start 4e-08/' "$params" > "$work/short_start.txt"
must_fail "band_start with one field" "'band_start' takes 2 fields" "$work/short_start.txt"
# step starts in lock, so it takes a file without them (the loop bench's); cold does not
grep -v '^band_start\|^ring_exponent' "$params" > "$work/in_lock.txt"
if "$model" step "$work/in_lock.txt" --fref 250e6 --band 9 --vc 0.345 --vf 0.3444 --cycles 10 --out "$work/in_lock.dat" > /dev/null 2>&1; then
    pass "step without start-up records: accepted"
else
    fail "step without start-up records: rejected"
fi
if "$model" cold "$work/in_lock.txt" 250e6 > /dev/null 2>&1; then
    fail "cold without start-up records: accepted"
else
    pass "cold without start-up records: rejected"
fi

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

# drift runs on the example table scaled by a factor, as if a die temperature had moved it
scaled() {  # scaled FACTOR FILE
    awk -v s="$1" '$1 == "osc" { $5 = sprintf("%.6e", $5 * s) } $1 == "temp" { $2 = 75 } { print }' "$params" > "$2"
}
drift_value() { awk -v k="$1" '$1 == k && $2 == "=" { print $3 }' "$2"; }
within() { awk -v a="$1" -v b="$2" -v r="$3" 'BEGIN { d = a - b; if (d < 0) d = -d; if (b < 0) b = -b; exit !(a != "" && d <= r) }'; }

echo "run: drift, the table 3 % slower over 20 us at 4.0 GHz" >&2
scaled 0.97 "$work/slow3.txt"
if ! "$model" drift "$params" "$work/slow3.txt" 250e6 --ramp-us 20 > "$work/slow3.out" 2> "$work/slow3.log"; then
    fail "drift 3 % slower did not run (see $work/slow3.log)"
else
    # band 9 runs 3.998 GHz at mid-rail; f = f9 s (1 + 0.775 gc), gc = 0.3 tanh((vc - vm) / 0.3)
    want=$(awk 'BEGIN { g = (4e9 / (3.998e9 * 0.97) - 1) / 0.775; x = g / 0.3;
                        printf "%.5f", 0.3444 + 0.3 * 0.5 * log((1 + x) / (1 - x)) }')
    got=$(drift_value vc_end_v "$work/slow3.out")
    if within "$got" "$want" 0.003; then pass "vc_end_v $got within 3 mV of $want"; else fail "vc_end_v '$got' against $want"; fi
    margin=$(drift_value vc_margin_v "$work/slow3.out")
    want_margin=$(awk -v v="$want" 'BEGIN { printf "%.5f", 0.5 - v }')
    if within "$margin" "$want_margin" 0.003; then pass "vc_margin_v $margin within 3 mV of 0.5 V - vc"; else fail "vc_margin_v '$margin' against $want_margin"; fi
    # tracking error: the coarse pump's mean current Cc dvc/dt is I2 err / Tref
    start=$(drift_value err_start_ps "$work/slow3.out"); peak=$(drift_value err_peak_ps "$work/slow3.out")
    ramp=$(awk -v v0="$(drift_value vc_start_v "$work/slow3.out")" -v v1="$got" \
               'BEGIN { printf "%.3f", 70e-12 * 4e-9 * (v1 - v0) / (29.86e-6 * 20e-6) * 1e12 }')
    lag=$(awk -v a="$peak" -v b="$start" 'BEGIN { printf "%.3f", a - b }')
    if within "$lag" "$ramp" "$(awk -v r="$ramp" 'BEGIN { print 0.15 * r }')"; then
        pass "err_peak_ps - err_start_ps = $lag within 15 % of Cc Tref dvc / (I2 T) = $ramp"
    else
        fail "ramp error $lag ps against $ramp ps"
    fi
    [ "$(drift_value lock_held "$work/slow3.out")" = 1 ] && [ "$(drift_value searches "$work/slow3.out")" = 0 ] \
        && pass "lock held, no search" || fail "lock not held or a search in a 3 % drift"
fi

echo "run: drift, the table 3 % faster: vc falls and the divider runs early" >&2
scaled 1.03 "$work/fast3.txt"
if "$model" drift "$params" "$work/fast3.txt" 250e6 --ramp-us 20 > "$work/fast3.out" 2> "$work/fast3.log"; then
    peak=$(drift_value err_peak_ps "$work/fast3.out"); vc1=$(drift_value vc_end_v "$work/fast3.out")
    awk -v p="$peak" 'BEGIN { exit !(p < -10) }' && pass "err_peak_ps $peak below -10 ps" || fail "err_peak_ps '$peak' not below -10 ps"
    awk -v v="$vc1" 'BEGIN { exit !(v < 0.315) }' && pass "vc_end_v $vc1 below 0.315 V" || fail "vc_end_v '$vc1' not below 0.315 V"
else
    fail "drift 3 % faster did not run (see $work/fast3.log)"
fi

echo "run: drift, 11 % slower over 200 us: lock held past the window" >&2
scaled 0.89 "$work/slow11.txt"
if "$model" drift "$params" "$work/slow11.txt" 250e6 --ramp-us 200 > "$work/slow11.out" 2> "$work/slow11.log"; then
    margin=$(drift_value vc_margin_v "$work/slow11.out"); held=$(drift_value lock_held "$work/slow11.out")
    awk -v m="$margin" 'BEGIN { exit !(m < -0.01) }' && pass "vc_margin_v $margin below -10 mV" || fail "vc_margin_v '$margin' not below -10 mV"
    [ "$held" = 1 ] && pass "lock held with vc past the window" || fail "lock_held '$held' with vc past the window"
else
    fail "drift 11 % slower did not run (see $work/slow11.log)"
fi

echo "run: drift, 25 % slower: beyond the coarse reach, lock must break" >&2
scaled 0.75 "$work/slow25.txt"
if "$model" drift "$params" "$work/slow25.txt" 250e6 --ramp-us 20 > "$work/slow25.out" 2> "$work/slow25.log"; then
    held=$(drift_value lock_held "$work/slow25.out"); searches=$(drift_value searches "$work/slow25.out")
    [ "$held" = 0 ] && pass "lock_held 0" || fail "lock_held '$held' after a 25 % drift"
    awk -v n="$searches" 'BEGIN { exit !(n >= 1) }' && pass "searches $searches" || fail "searches '$searches' after a 25 % drift"
    [ "$(drift_value band_end "$work/slow25.out")" != "$(drift_value band "$work/slow25.out")" ] \
        && pass "band changed" || fail "band unchanged after a 25 % drift"
else
    fail "drift 25 % slower did not run (see $work/slow25.log)"
fi

echo "run: drift with bad inputs" >&2
drift_fails() {  # drift_fails NAME PATTERN ARGS...
    local name=$1 pattern=$2 out; shift 2
    if out=$("$model" drift "$@" 2>&1 >/dev/null); then
        fail "$name: accepted"
    elif grep -q -- "$pattern" <<< "$out"; then
        pass "$name: rejected ($(tail -1 <<< "$out"))"
    else
        fail "$name: rejected without '$pattern' ($out)"
    fi
}
drift_fails "no --ramp-us" "missing --ramp-us" "$params" "$work/slow3.txt" 250e6
drift_fails "zero ramp" "must be positive" "$params" "$work/slow3.txt" 250e6 --ramp-us 0
drift_fails "garbled ramp" "not a number" "$params" "$work/slow3.txt" 250e6 --ramp-us 2x0
drift_fails "unknown option" "unknown option" "$params" "$work/slow3.txt" 250e6 --ramp-us 20 --hold 3
sed 's/^vdd .*/vdd 0.665/' "$work/slow3.txt" > "$work/other_vdd.txt"
drift_fails "second file at another vdd" "differ in corner, vdd or ndiv" "$params" "$work/other_vdd.txt" 250e6 --ramp-us 20
grep -v '^osc 31 ' "$work/slow3.txt" > "$work/fewer_bands.txt"
drift_fails "second table one band short" "different bands" "$params" "$work/fewer_bands.txt" 250e6 --ramp-us 20
sed 's/^lf_coarse cc .*/lf_coarse cc 7O-12/' "$work/slow3.txt" > "$work/garbled_to.txt"
drift_fails "garbled second file" "garbled_to.txt:.*not a number" "$params" "$work/garbled_to.txt" 250e6 --ramp-us 20
drift_fails "missing second file" "cannot open" "$params" "$work/none.txt" 250e6 --ramp-us 20

echo "model_cli_failures = $failures"
[ "$failures" -eq 0 ]

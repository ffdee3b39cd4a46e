#!/bin/bash
# loopmeas against hand-made square waves
set -uo pipefail
cd "$(dirname "$0")/../.."
meas=build/bin/loopmeas
agree=build/bin/loopagree
work=build/meas-test/loop_meas
rm -rf "$work"
mkdir -p "$work"
failures=0

pass() { echo "  pass  $1" >&2; }
fail() { echo "  FAIL  $1" >&2; failures=$((failures + 1)); }

# wave FILE ERRS [DROP] [EXTRA] [VECTORS]: wrdata of refb fdiv vf vc at vdd 0.7 V
#   refb rises at 1 ns + k 4 ns (half period high), fdiv ERRS[k] ps after it (1 ns high), both
#   with 20 ps linear edges. DROP leaves out fdiv's edge k; EXTRA adds one 2.5 ns after edge k.
#   vf sits at 0.36 V but for a 40 mV triangle from 5 to 9 ns (peak at 6 ns); vc at 0.345 V.
#   VECTORS 3 leaves out vc.
wave() {
    local out=$1 errs=$2 drop=${3:--1} extra=${4:--1} vectors=${5:-4}
    awk -v errs="$errs" -v drop="$drop" -v extra="$extra" '
        function ramp(w, t0, lo, hi) { corner(w, t0 - 10e-12, lo); corner(w, t0 + 10e-12, hi) }
        function corner(w, t, v) { printf "%d %.15e %.9f\n", w, t, v }
        BEGIN {
            vdd = 0.7; T = 4e-9; n = split(errs, e, " "); tend = 1e-9 + n * T
            corner(1, 0, 0); corner(2, 0, 0)
            for (k = 0; k < n; k++) {
                r = 1e-9 + k * T
                ramp(1, r, 0, vdd); ramp(1, r + T / 2, vdd, 0)
                if (k != drop) { d = r + e[k + 1] * 1e-12; ramp(2, d, 0, vdd); ramp(2, d + 1e-9, vdd, 0) }
                if (k == extra) { d = r + 2.5e-9; ramp(2, d, 0, vdd); ramp(2, d + 1e-9, vdd, 0) }
            }
            corner(1, tend, 0); corner(2, tend, 0)
            corner(3, 0, 0.36); corner(3, 5e-9, 0.36); corner(3, 6e-9, 0.40); corner(3, 9e-9, 0.36); corner(3, tend, 0.36)
            corner(4, 0, 0.345); corner(4, tend, 0.345)
        }' > "$work/corners"

    awk '{ print $2 }' "$work/corners" | sort -g -u > "$work/times"
    awk -v vectors="$vectors" -f tests/meas/loop_wrdata.awk "$work/corners" "$work/times" > "$out"
}

# expect NAME OUTPUT FIGURE=VALUE...: each figure of OUTPUT within 1e-3
expect() {
    local name=$1 out=$2; shift 2
    local want key value got
    for want in "$@"; do
        key=${want%%=*}; value=${want#*=}
        got=$(awk -v k="$key" '$1 == k && $2 == "=" { print $3 }' <<< "$out")
        if [[ -z $got ]] || ! awk -v a="$got" -v b="$value" 'BEGIN { d = a - b; exit !(d < 1e-3 && d > -1e-3) }'; then
            fail "$name: $key = ${got:-missing}, want $value"
            return
        fi
    done
    pass "$name: $*"
}

# must_fail NAME PATTERN FILE: loopmeas exits non-zero and says PATTERN on stderr
must_fail() {
    local name=$1 pattern=$2 file=$3 err
    if "$meas" "$file" 0.7 0.5e-9 > /dev/null 2> "$work/stderr"; then
        fail "$name: accepted"
        return
    fi
    err=$(cat "$work/stderr")
    if grep -q -- "$pattern" <<< "$err"; then
        pass "$name: rejected ($err)"
    else
        fail "$name: rejected without '$pattern' ($err)"
    fi
}

# A 183 ps kick, late divider, settling to a skew of 2.3 ps mean and 7 ps largest over the last
# ten cycles; 26.3 ps at cycle 4 is the last outside the 20 ps window.
late="183 111 67.8 41.9 26.3 17 11.4 8 6 4.8 4 3.5 3.3 3.2 3.1 3 2.9 3 3.1 3 4 -2 6 1 -3 5 2 0 7 3"
# The same early, the last ten in reverse order
early="-183 -111 -67.8 -41.9 -26.3 -17 -11.4 -8 -6 -4.8 -4 -3.5 -3.3 -3.2 -3.1 -3 -2.9 -3 -3.1 -3 -3 -7 0 -2 -5 3 -1 -6 2 -4"

echo "loop_meas: late divider" >&2
wave "$work/late.dat" "$late"
if out=$("$meas" "$work/late.dat" 0.7 0.5e-9 "$work/late_cycles.dat" 2> "$work/stderr"); then
    expect "late" "$out" kick_ps=183 kick_sign=1 residual_ps=7 skew_mean_ps=2.3 vf_peak_mv=40 \
        vf_final=0.36 vc_final=0.345 cycles=30 pairs=30 tref_ns=4 settled=1 settle_ns=20
else
    fail "late: exit non-zero ($(cat "$work/stderr"))"
fi

echo "loop_meas: early divider" >&2
wave "$work/early.dat" "$early"
if out=$("$meas" "$work/early.dat" 0.7 0.5e-9 2> "$work/stderr"); then
    expect "early" "$out" kick_ps=183 kick_sign=-1 residual_ps=7 skew_mean_ps=-2.3 pairs=30 settled=1 settle_ns=20
else
    fail "early: exit non-zero ($(cat "$work/stderr"))"
fi

echo "loop_meas: per-cycle file" >&2
if [[ -f $work/late_cycles.dat ]]; then
    rows=$(grep -vc '^#' "$work/late_cycles.dat")
    worst=$(grep -v '^#' "$work/late_cycles.dat" | paste - <(tr ' ' '\n' <<< "$late") |
        awk '{ d = $2 - $5; if (d < 0) d = -d; if (d > w) w = d } END { print w + 0 }')
    first=$(sed -n 2p "$work/late_cycles.dat")
    if [[ $rows == 30 && $first == "1.0000 183.000 0.360000 0.345000" ]] &&
       awk -v w="$worst" 'BEGIN { exit !(w < 1e-3) }'; then
        pass "30 rows, first '$first', errors as constructed (largest miss $worst ps)"
    else
        fail "per-cycle file: $rows rows, first '$first', largest miss ${worst:-?} ps"
    fi

    # loopagree reads it beside a model file of the same errors, and of 0.9 of them
    printf '%s\n' $late | awk 'BEGIN { print "# t_s err_ps vf_v vc_v (model: dolmen_model step)" }
        { printf "%.10g %s 0.36 0.345\n", (NR - 1) * 4e-9, $1 }' > "$work/model_same.dat"
    printf '%s\n' $late | awk 'BEGIN { print "# t_s err_ps vf_v vc_v (model: dolmen_model step)" }
        { printf "%.10g %.10g 0.36 0.345\n", (NR - 1) * 4e-9, 0.9 * $1 }' > "$work/model_09.dat"
    if out=$("$agree" "$work/late_cycles.dat" "$work/model_same.dat" 2> "$work/stderr"); then
        expect "loopagree on it, same errors" "$out" agree_pct=0 peak_ps=183 cycles=30
    else
        fail "loopagree on it: exit non-zero ($(cat "$work/stderr"))"
    fi
    if out=$("$agree" "$work/late_cycles.dat" "$work/model_09.dat" 2> "$work/stderr"); then
        expect "loopagree on it, 0.9 of the errors" "$out" agree_pct=10 worst_cycle=0
    else
        fail "loopagree on it: exit non-zero ($(cat "$work/stderr"))"
    fi
else
    fail "per-cycle file not written"
fi

echo "loop_meas: inputs that must fail" >&2
wave "$work/lost.dat" "$late" 15
must_fail "divider edge lost at cycle 15" "cycle slip" "$work/lost.dat"
wave "$work/gained.dat" "$late" -1 15
must_fail "divider edge gained after cycle 15" "cycle slip" "$work/gained.dat"
wave "$work/three.dat" "$late" -1 -1 3
must_fail "vc column missing" "3 vectors; need refb, fdiv, vf, vc" "$work/three.dat"
awk 'NR == 40 { $3 = "0.3x5" } { print }' "$work/late.dat" > "$work/garbled.dat"
must_fail "garbled value" "garbled.dat:40: not a number" "$work/garbled.dat"
must_fail "missing file" "cannot open" "$work/none.dat"

if (( failures )); then
    echo "loop_meas: $failures failures" >&2
    exit 1
fi
echo "loop_meas: all pass" >&2

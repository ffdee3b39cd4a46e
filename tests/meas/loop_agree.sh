#!/bin/bash
# loopagree against known answers
set -uo pipefail
cd "$(dirname "$0")/../.."
agree=build/bin/loopagree
work=build/meas-test/loop_agree
rm -rf "$work"
mkdir -p "$work"
failures=0

pass() { echo "  pass  $1" >&2; }
fail() { echo "  FAIL  $1" >&2; failures=$((failures + 1)); }

# spice FILE ERR...: loopmeas's per-cycle form, 4 ns cycles from 10 ns
spice() {
    local out=$1; shift
    echo "# t_ns phase_err_ps vf vc  (loopmeas, from a test)" > "$out"
    printf '%s\n' "$@" | awk '{ printf "%.4f %.3f 0.344400 0.345000\n", 10 + 4 * (NR - 1), $1 }' >> "$out"
}

# model FILE PERIOD_S ERR...: dolmen_model step's form, from 0 s
model() {
    local out=$1 period=$2; shift 2
    echo "# t_s err_ps vf_v vc_v (model: dolmen_model step)" > "$out"
    printf '%s\n' "$@" | awk -v p="$period" '{ printf "%.10g %.10g 0.3444 0.345\n", p * (NR - 1), $1 }' >> "$out"
}

# expect NAME SPICE MODEL FIGURE=VALUE...: loopagree passes and prints each figure within 1e-4
expect() {
    local name=$1 s=$2 m=$3; shift 3
    local out
    if ! out=$("$agree" "$s" "$m" 2> "$work/stderr"); then
        fail "$name: exit non-zero ($(cat "$work/stderr"))"
        return
    fi
    local want key value got
    for want in "$@"; do
        key=${want%%=*}; value=${want#*=}
        got=$(awk -v k="$key" '$1 == k && $2 == "=" { print $3 }' <<< "$out")
        if [[ -z $got ]] || ! awk -v a="$got" -v b="$value" 'BEGIN { d = a - b; exit !(d < 1e-4 && d > -1e-4) }'; then
            fail "$name: $key = ${got:-missing}, want $value"
            return
        fi
    done
    pass "$name: $*"
}

# must_fail NAME PATTERN ARG...: loopagree exits non-zero, prints no figure and says PATTERN on stderr
must_fail() {
    local name=$1 pattern=$2; shift 2
    local out err
    if out=$("$agree" "$@" 2> "$work/stderr"); then
        fail "$name: accepted"
        return
    fi
    err=$(cat "$work/stderr")
    if [[ -n $out ]]; then
        fail "$name: printed '$out' before failing"
    elif grep -q -- "$pattern" <<< "$err"; then
        pass "$name: rejected ($err)"
    else
        fail "$name: rejected without '$pattern' ($err)"
    fi
}

S=(150 90 40 10 -5 -12 -8 -3 1 2 1 0)
neg() { local x; for x in "$@"; do awk -v x="$x" 'BEGIN { print -x }'; done; }
scale() { local f=$1 x; shift; for x in "$@"; do awk -v f="$f" -v x="$x" 'BEGIN { print f * x }'; done; }

echo "loop_agree: writing the cases into $work" >&2
spice "$work/s.txt" "${S[@]}"
spice "$work/s_neg.txt" $(neg "${S[@]}")
spice "$work/s_long.txt" "${S[@]}" 900 -900
spice "$work/s_zero.txt" 0 0 0 0 0 0 0 0 0 0 0 0
spice "$work/s_garbled.txt" "${S[@]}"
sed -i '6s/ -5.000 / -5.0x0 /' "$work/s_garbled.txt"
spice "$work/s_short_row.txt" "${S[@]}"
sed -i '7s/ [^ ]*$//' "$work/s_short_row.txt"
spice "$work/s_nan.txt" "${S[@]}"
sed -i '3s/ 90.000 / nan /' "$work/s_nan.txt"
model "$work/m_equal.txt" 4e-9 "${S[@]}"
model "$work/m_neg.txt" 4e-9 $(neg "${S[@]}")
model "$work/m_09.txt" 4e-9 $(scale 0.9 "${S[@]}")
model "$work/m_neg09.txt" 4e-9 $(scale -0.9 "${S[@]}")
model "$work/m_late.txt" 4e-9 150 90 40 16 -5 -12 -8 -3 -8 2 1 0
model "$work/m_early.txt" 4e-9 150 90 40 1 -5 -12 -8 -3 7 2 1 0
model "$work/m_long.txt" 4e-9 "${S[@]}" 900 900 900
model "$work/m_ten.txt" 4e-9 "${S[@]:0:10}"
model "$work/m_nine.txt" 4e-9 "${S[@]:0:9}"
model "$work/m_slow.txt" 4.4e-9 "${S[@]}"

echo "loop_agree: known answers" >&2
expect "equal series" "$work/s.txt" "$work/m_equal.txt" agree_pct=0 diff_ps=0 peak_ps=150 worst_cycle=0 cycles=12
expect "sign swapped" "$work/s.txt" "$work/m_neg.txt" agree_pct=200 diff_ps=300 peak_ps=150 worst_cycle=0
expect "scaled by 0.9" "$work/s.txt" "$work/m_09.txt" agree_pct=10 diff_ps=15 peak_ps=150 worst_cycle=0
expect "negative response, scaled by 0.9" "$work/s_neg.txt" "$work/m_neg09.txt" agree_pct=10 peak_ps=150
expect "negative response against a positive one" "$work/s_neg.txt" "$work/m_equal.txt" agree_pct=200 worst_cycle=0

echo "loop_agree: the worst cycle in both orders" >&2
expect "+6 at cycle 3, -9 at cycle 8" "$work/s.txt" "$work/m_late.txt" agree_pct=6 diff_ps=9 worst_cycle=8
expect "-9 at cycle 3, +6 at cycle 8" "$work/s.txt" "$work/m_early.txt" agree_pct=6 diff_ps=9 worst_cycle=3

echo "loop_agree: only the cycles both files hold" >&2
expect "model longer" "$work/s.txt" "$work/m_long.txt" agree_pct=0 peak_ps=150 cycles=12
expect "spice longer, ten common cycles" "$work/s_long.txt" "$work/m_ten.txt" agree_pct=0 peak_ps=150 cycles=10

echo "loop_agree: inputs that must fail" >&2
must_fail "nine common cycles" "9 common cycles" "$work/s.txt" "$work/m_nine.txt"
must_fail "missing spice file" "cannot open" "$work/none.txt" "$work/m_equal.txt"
must_fail "missing model file" "cannot open" "$work/s.txt" "$work/none.txt"
must_fail "garbled number" "s_garbled.txt:6: not a number" "$work/s_garbled.txt" "$work/m_equal.txt"
must_fail "row of three fields" "s_short_row.txt:7: 3 fields" "$work/s_short_row.txt" "$work/m_equal.txt"
must_fail "nan" "s_nan.txt:3: not a number" "$work/s_nan.txt" "$work/m_equal.txt"
must_fail "files swapped" "header is not" "$work/m_equal.txt" "$work/s.txt"
must_fail "zero peak" "peak is zero" "$work/s_zero.txt" "$work/m_equal.txt"
must_fail "other reference period" "reference periods differ" "$work/s.txt" "$work/m_slow.txt"
must_fail "one argument" "usage" "$work/s.txt"

if (( failures )); then
    echo "loop_agree: $failures failures" >&2
    exit 1
fi
echo "loop_agree: all pass" >&2

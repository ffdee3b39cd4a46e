#!/bin/bash
# loopprep tr and delay against hand-made waves
set -uo pipefail
cd "$(dirname "$0")/../.."
prep=build/bin/loopprep
work=build/meas-test/loop_prep
rm -rf "$work"
mkdir -p "$work"
failures=0

pass() { echo "  pass  $1" >&2; }
fail() { echo "  FAIL  $1" >&2; failures=$((failures + 1)); }

# to_wrdata CORNERS VECTORS OUT
to_wrdata() {
    awk '{ print $2 }' "$1" | sort -g -u > "$1.times"
    awk -v vectors="$2" -f tests/meas/loop_wrdata.awk "$1" "$1.times" > "$3"
}

# expect NAME "FIGURE=VALUE ..." TOLERANCE ARG...: loopprep ARG... passes and prints each figure
expect() {
    local name=$1 wants=$2 tol=$3; shift 3
    local out want key value got
    if ! out=$("$prep" "$@" 2> "$work/stderr"); then
        fail "$name: exit non-zero ($(cat "$work/stderr"))"
        return
    fi
    for want in $wants; do
        key=${want%%=*}; value=${want#*=}
        if [[ $key == - ]]; then got=$out; else got=$(awk -v k="$key" '$1 == k && $2 == "=" { print $3 }' <<< "$out"); fi
        if [[ -z $got ]] || ! awk -v a="$got" -v b="$value" -v t="$tol" 'BEGIN { d = a - b; exit !(d <= t && d >= -t) }'; then
            fail "$name: $key = ${got:-missing}, want $value"
            return
        fi
    done
    pass "$name: $wants"
}

# must_fail NAME PATTERN ARG...: loopprep ARG... exits non-zero and says PATTERN on stderr
must_fail() {
    local name=$1 pattern=$2; shift 2
    local err
    if "$prep" "$@" > /dev/null 2> "$work/stderr"; then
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

# delay_waves OUT LAG1 LAG2 [NOLATE]: refsrc and refb at vdd 0.7 V, 20 ps edges
#   refsrc pulses once inside the supply ramp (0.2 ns), then rises at 2.01 and 6.01 ns; refb
#   rises LAG1 and LAG2 ps after those two. NOLATE 1 keeps only the pulse inside the ramp.
delay_waves() {
    local out=$1 lag1=$2 lag2=$3 nolate=${4:-0}
    awk -v lag1="$lag1" -v lag2="$lag2" -v nolate="$nolate" '
        function corner(w, t, v) { printf "%d %.15e %.9f\n", w, t, v }
        function pulse(w, up, down) {
            corner(w, up - 10e-12, 0); corner(w, up + 10e-12, vdd)
            corner(w, down - 10e-12, vdd); corner(w, down + 10e-12, 0)
        }
        BEGIN {
            vdd = 0.7
            corner(1, 0, 0); corner(2, 0, 0)
            pulse(1, 0.2e-9, 0.3e-9)
            if (!nolate) {
                pulse(1, 2.01e-9, 4.01e-9); pulse(1, 6.01e-9, 8.01e-9)
                pulse(2, 2.01e-9 + lag1 * 1e-12, 4.01e-9 + lag1 * 1e-12)
                pulse(2, 6.01e-9 + lag2 * 1e-12, 8.01e-9 + lag2 * 1e-12)
            }
            corner(1, 10e-9, 0); corner(2, 10e-9, 0)
        }' > "$work/corners"
    to_wrdata "$work/corners" 2 "$out"
}

# tr_waves OUT ERRS VF_END [DROP] [EXTRA] [VECTORS]: refb fdiv vf at vdd 0.7 V
#   refb rises at 1 ns + k 4 ns, fdiv ERRS[k] ps after it, 20 ps edges. vf holds 0.35 V to 5 ns,
#   then moves linearly to VF_END at 37 ns (cycle 9's edge) and holds. DROP leaves out fdiv's edge
#   k; EXTRA adds one 2.5 ns after edge k.
tr_waves() {
    local out=$1 errs=$2 vfend=$3 drop=${4:--1} extra=${5:--1} vectors=${6:-3}
    awk -v errs="$errs" -v vfend="$vfend" -v drop="$drop" -v extra="$extra" '
        function corner(w, t, v) { printf "%d %.15e %.9f\n", w, t, v }
        function pulse(w, up, width) {
            corner(w, up - 10e-12, 0); corner(w, up + 10e-12, vdd)
            corner(w, up + width - 10e-12, vdd); corner(w, up + width + 10e-12, 0)
        }
        BEGIN {
            vdd = 0.7; T = 4e-9; n = split(errs, e, " "); tend = 1e-9 + n * T
            corner(1, 0, 0); corner(2, 0, 0)
            for (k = 0; k < n; k++) {
                r = 1e-9 + k * T
                pulse(1, r, T / 2)
                if (k != drop) pulse(2, r + e[k + 1] * 1e-12, 1e-9)
                if (k == extra) pulse(2, r + 2.5e-9, 1e-9)
            }
            corner(1, tend, 0); corner(2, tend, 0)
            corner(3, 0, 0.35); corner(3, 5e-9, 0.35); corner(3, 37e-9, vfend); corner(3, tend, vfend)
        }' > "$work/corners"
    to_wrdata "$work/corners" "$vectors" "$out"
}

echo "loop_prep: delay, the refb edge after the source's" >&2
delay_waves "$work/d_85_140.dat" 85 140
expect "85 ps then 140 ps" "-=95e-12" 1e-15 delay "$work/d_85_140.dat" 0.7
delay_waves "$work/d_140_85.dat" 140 85
expect "140 ps then 85 ps" "-=150e-12" 1e-15 delay "$work/d_140_85.dat" 0.7

echo "loop_prep: delay, inputs that must fail" >&2
must_fail "delay: missing file" "cannot open" delay "$work/none.dat" 0.7
delay_waves "$work/d_ramp.dat" 85 140 1
must_fail "delay: source edge only inside the ramp" "no source edge after the supply ramp" delay "$work/d_ramp.dat" 0.7
awk '{ print $1, $2 }' "$work/d_85_140.dat" > "$work/d_one.dat"
must_fail "delay: refb column missing" "too few columns" delay "$work/d_one.dat" 0.7
awk 'NR == 5 { $2 = "0.7.0" } { print }' "$work/d_85_140.dat" > "$work/d_garbled.dat"
must_fail "delay: garbled value" "d_garbled.dat:5: not a number" delay "$work/d_garbled.dat" 0.7
must_fail "delay: VDD not a number" "not a number" delay "$work/d_85_140.dat" 0.7V

late="30 27 24 21 19 17 15 14 13 12 11 10 10 10 10"
early="-30 -27 -24 -21 -19 -17 -15 -14 -13 -12 -11 -10 -10 -10 -10"
grows="30 31 32 33 34 35 36 37 38 40 41 42 42 42 42"

echo "loop_prep: tr, the first ten cycles of the whole deck" >&2
tr_waves "$work/t_late_up.dat" "$late" 0.37
expect "late, vf up" "tr_edges=10 tr_err_first_ps=30 tr_err_last_ps=12 tr_vf_move_mv=10 tr_sign=1" 1e-3 \
    tr "$work/t_late_up.dat" 0.7 0.5e-9 4e-9
tr_waves "$work/t_early_down.dat" "$early" 0.33
expect "early, vf down" "tr_edges=10 tr_err_first_ps=-30 tr_err_last_ps=-12 tr_vf_move_mv=-10 tr_sign=1" 1e-3 \
    tr "$work/t_early_down.dat" 0.7 0.5e-9 4e-9
tr_waves "$work/t_late_down.dat" "$late" 0.33
expect "late, vf down" "tr_vf_move_mv=-10 tr_sign=0" 1e-3 tr "$work/t_late_down.dat" 0.7 0.5e-9 4e-9
tr_waves "$work/t_early_up.dat" "$early" 0.37
expect "early, vf up" "tr_vf_move_mv=10 tr_sign=0" 1e-3 tr "$work/t_early_up.dat" 0.7 0.5e-9 4e-9
tr_waves "$work/t_grows.dat" "$grows" 0.37
expect "late, vf up, error grows" "tr_err_first_ps=30 tr_err_last_ps=40 tr_sign=0" 1e-3 \
    tr "$work/t_grows.dat" 0.7 0.5e-9 4e-9
expect "five cycles (the supply deck)" "tr_edges=5 tr_err_first_ps=30 tr_err_last_ps=19 tr_vf_move_mv=4 tr_sign=1" 1e-3 \
    tr "$work/t_late_up.dat" 0.7 0.5e-9 4e-9 "$work/t5.out" 5
expect "closed at 8.5 ns: cycles 2 to 11" \
    "tr_edges=10 tr_err_first_ps=24 tr_err_last_ps=10 tr_vf_move_mv=12 tr_sign=1" 1e-3 \
    tr "$work/t_late_up.dat" 0.7 8.5e-9 4e-9

echo "loop_prep: tr, edges lost and gained" >&2
tr_waves "$work/t_lost.dat" "$late" 0.37 5
if out=$("$prep" tr "$work/t_lost.dat" 0.7 0.5e-9 4e-9 2> "$work/stderr") &&
   [[ $(awk '$1 == "tr_edges" { print $3 }' <<< "$out") == 9 ]]; then
    pass "tr: divider edge lost at cycle 5 reads as 9 edges"
else
    fail "tr: divider edge lost at cycle 5 does not read as 9 edges ($(grep tr_edges <<< "$out")$(cat "$work/stderr"))"
fi
tr_waves "$work/t_gained.dat" "$late" 0.37 -1 5
if out=$("$prep" tr "$work/t_gained.dat" 0.7 0.5e-9 4e-9 2> "$work/stderr") &&
   [[ $(awk '$1 == "tr_edges" { print $3 }' <<< "$out") == 10 ]]; then
    fail "tr: divider edge gained after cycle 5 reads as ten edges"
else
    pass "tr: divider edge gained after cycle 5 does not read as ten edges ($(grep tr_edges <<< "$out")$(cat "$work/stderr"))"
fi

echo "loop_prep: tr, inputs that must fail" >&2
must_fail "tr: missing file" "cannot open" tr "$work/none.dat" 0.7 0.5e-9 4e-9
tr_waves "$work/t_two.dat" "$late" 0.37 -1 -1 2
must_fail "tr: vf column missing" "too few columns" tr "$work/t_two.dat" 0.7 0.5e-9 4e-9
tr_waves "$work/t_short.dat" "30 27 24 21 19 17 15 14 13 12" 0.37
must_fail "tr: ten reference edges" "fewer than 10 reference cycles" tr "$work/t_short.dat" 0.7 0.5e-9 4e-9
must_fail "tr: a cycle count below 2" "CYCLES must be a whole number" tr "$work/t_late_up.dat" 0.7 0.5e-9 4e-9 "$work/t5.out" 1
must_fail "tr: closed after the last edge" "no divider edge" tr "$work/t_late_up.dat" 0.7 70e-9 4e-9
awk 'NR == 30 { $4 = "x" } { print }' "$work/t_late_up.dat" > "$work/t_garbled.dat"
must_fail "tr: garbled value" "t_garbled.dat:30: not a number" tr "$work/t_garbled.dat" 0.7 0.5e-9 4e-9

# oscfit: osc records replaced, or added where there were none; f = f0 + kc dvc + kf dvf
printf 'corner tt\nndiv 16\nosc 3 0.2 0.35 3.9e9\nosc 4 0.2 0.35 4.1e9\n' > "$work/p_osc.txt"
printf 'corner tt\nndiv 16\n' > "$work/p_none.txt"
for f in p_osc p_none; do
    if "$prep" oscfit "$work/$f.txt" 4e9 0.35 0.35 2e9 3e8 0.7 > "$work/$f.out" 2> "$work/stderr"; then
        n=$(grep -c '^osc ' "$work/$f.out"); g=$(awk '$1 == "osc" && $2 == 7 && $3 == 0.7 && $4 == 0 { print $5 }' "$work/$f.out")
        [ "$n" = 128 ] && pass "oscfit $f: $n osc records (128)" || fail "oscfit $f: $n osc records (128)"
        awk -v g="$g" 'BEGIN { exit !(g > 4.594999e9 && g < 4.595001e9) }' && pass "oscfit $f: band 7 at vc 0.7, vf 0: $g (4.595e9)" \
            || fail "oscfit $f: band 7 at vc 0.7, vf 0: ${g:-missing} (4.595e9)"
    else
        fail "oscfit $f: exit non-zero ($(cat "$work/stderr"))"
    fi
done
printf 'corner tt\nosc 3 0.2 0.35 3.9e9\n' > "$work/p_bad.txt"
if "$prep" oscfit "$work/p_bad.txt" 4e9 0.35 0.35 2e9 3e8 0.7 > /dev/null 2> "$work/stderr"; then fail "oscfit without ndiv: accepted"
else pass "oscfit without ndiv: rejected ($(cat "$work/stderr"))"; fi
if "$prep" oscfit "$work/none.txt" 4e9 0.35 0.35 2e9 3e8 0.7 > /dev/null 2> "$work/stderr"; then fail "oscfit, missing file: accepted"
else pass "oscfit, missing file: rejected ($(cat "$work/stderr"))"; fi

if (( failures )); then
    echo "loop_prep: $failures failures" >&2
    exit 1
fi
echo "loop_prep: all pass" >&2

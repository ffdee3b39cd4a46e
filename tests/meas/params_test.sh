#!/bin/bash
# Tests of the model bench reductions (build/bin/params, build/bin/model_figures)
# Known answers tight enough to catch a factor of 2 or a swapped sign or column; missing and
# garbled inputs must fail. The lf case runs benches/model/lf.sp on ideal stand-in cells.
set -uo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
params=$root/build/bin/params
cases=$root/tests/cases/params
for tool in "$params" "$root/build/bin/model_figures"; do
  [ -x "$tool" ] || { echo "params_test: $tool missing (make tools)" >&2; exit 1; }
done
command -v ngspice > /dev/null || { echo "params_test: ngspice missing" >&2; exit 1; }
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
fails=0

# check NAME GOT WANT RELATIVE_TOLERANCE
check() {
  if awk -v g="$2" -v w="$3" -v t="$4" 'BEGIN { d = g - w; if (d < 0) d = -d; a = w < 0 ? -w : w;
                                              exit !(g != "" && d <= t * a) }'; then
    echo "ok   $1 = $2 (want $3)" >&2
  else
    echo "FAIL $1 = '$2' (want $3 within $4)" >&2; fails=$((fails + 1))
  fi
}

# must_fail NAME COMMAND...
must_fail() {
  local name=$1; shift
  if "$@" > "$work/out" 2> "$work/err"; then
    echo "FAIL $name: accepted" >&2; fails=$((fails + 1))
  else
    echo "ok   $name: refused ($(head -1 "$work/err"))" >&2
  fi
}

# lf: ideal filters through the real deck
echo "params_test: lf deck on ideal stand-in cells" >&2
mkdir -p "$work/lf"
cp "$cases/header.spice" "$work/lf/header.spice"
cp "$cases/lf_cells.spice" "$work/lf/cells.spice"
cp "$root/benches/model/lf.sp" "$work/lf/"
(cd "$work/lf" && SPICE_USERINIT_DIR=$root/build/spice ngspice -b lf.sp > lf.log 2>&1)
"$params" lf "$work/lf/lf.log" > "$work/lf.out" || { echo "FAIL lf: reduction failed" >&2; fails=$((fails + 1)); }
lf_get() { awk -v k="$1" '$1 == "lf_fine" { for (i = 2; i < NF; i += 2) if ($i == k) print $(i + 1) }' "$work/lf.out"; }
check rq "$(lf_get rq)" 500 1e-3
check cq "$(lf_get cq)" 200e-12 1e-3
check r4 "$(lf_get r4)" 10e3 1e-3
check r5 "$(lf_get r5)" 12e3 1e-3
check c1 "$(lf_get c1)" 100e-15 1e-3
check r3 "$(lf_get r3)" 20e3 1e-3
check c3 "$(lf_get c3)" 30e-15 1e-3
check cc "$(awk '$1 == "lf_coarse" {print $3}' "$work/lf.out")" 50e-12 1e-3
check cal_r_fine "$(awk '$1 == "cal_r" && $2 == "fine" {print $3}' "$work/lf.out")" 3000 1e-3
check cal_r_coarse "$(awk '$1 == "cal_r" && $2 == "coarse" {print $3}' "$work/lf.out")" 1500 1e-3
# vm = vq / 2, vq = 0.7 * Rl / (Rq + Rl), Rl = (10k + 12k) || 200k
check vm "$(awk '$1 == "vm" {print $2}' "$work/lf.out")" \
  "$(awk 'BEGIN { rl = 1 / (1 / 22e3 + 1 / 200e3); printf "%.9g", 0.7 * rl / (500 + rl) / 2 }')" 1e-4
grep -v '^lf_zc_im' "$work/lf/lf.log" > "$work/lf_short.log"
must_fail "lf missing line" "$params" lf "$work/lf_short.log"
sed 's/^lf_vq1 = .*/lf_vq1 = 0.6x8/' "$work/lf/lf.log" > "$work/lf_bad.log"
must_fail "lf garbled value" "$params" lf "$work/lf_bad.log"
must_fail "lf missing file" "$params" lf "$work/none.log"

# iv: 21 rows 0..0.7 V; fine up 300 uA, dn 280 uA, coarse up 30 uA, dn 20 uA
echo "params_test: iv" >&2
awk 'BEGIN { for (k = 0; k <= 20; ++k) { v = 0.035 * k;
  printf "%.6e %.6e %.6e %.6e %.6e %.6e %.6e %.6e %.6e %.6e\n", v, v, v, 300e-6, v, 280e-6, v, 30e-6, v, 20e-6 } }' \
  > "$work/iv.txt"
"$params" iv "$work/iv.txt" 0.7 > "$work/iv.out" || { echo "FAIL iv: reduction failed" >&2; fails=$((fails + 1)); }
check iv_rows "$(grep -c '^iv ' "$work/iv.out")" 42 0
check iv_fine_up "$(awk '$2 == "fine" && $3 == 0.35 {print $4}' "$work/iv.out")" 300e-6 1e-6
check iv_fine_dn "$(awk '$2 == "fine" && $3 == 0.35 {print $5}' "$work/iv.out")" 280e-6 1e-6
check iv_coarse_up "$(awk '$2 == "coarse" && $3 == 0.7 {print $4}' "$work/iv.out")" 30e-6 1e-6
check iv_coarse_dn "$(awk '$2 == "coarse" && $3 == 0 {print $5}' "$work/iv.out")" 20e-6 1e-6
must_fail "iv short of vdd" "$params" iv "$work/iv.txt" 0.735
sed '5s/^ *[^ ]*/x/' "$work/iv.txt" > "$work/iv_bad.txt"
must_fail "iv garbled row" "$params" iv "$work/iv_bad.txt" 0.7
awk '{ $8 = -$8; print }' "$work/iv.txt" > "$work/iv_sign.txt"
must_fail "iv coarse up of the wrong sign" "$params" iv "$work/iv_sign.txt" 0.7
awk 'NR == 21 { $4 = -2e-6 } NR == 1 { $10 = -0.1e-6 } { print }' "$work/iv.txt" > "$work/iv_rev.txt"
"$params" iv "$work/iv_rev.txt" 0.7 > "$work/iv_rev.out" || { echo "FAIL iv: small reverse current refused" >&2; fails=$((fails + 1)); }
check iv_small_reverse_up "$(awk '$2 == "fine" && $3 == 0.7 {print $4}' "$work/iv_rev.out")" 0 0
check iv_small_reverse_dn "$(awk '$2 == "coarse" && $3 == 0 {print $5}' "$work/iv_rev.out")" 0 0
awk 'NR == 21 { $4 = -5e-6 } { print }' "$work/iv.txt" > "$work/iv_rev2.txt"
must_fail "iv reverse current over 1 %" "$params" iv "$work/iv_rev2.txt" 0.7
must_fail "iv missing file" "$params" iv "$work/none.txt" 0.7

# pfd: net = gain * skew + offset; zero at skew = -offset / gain (fdiv late positive)
echo "params_test: pfd" >&2
printf 'cycle0_skew_ps = 0.00\nreset_overlap_ps = 50.00\ngain = 0.8000\ngain_offset_ps = -2.00\n' > "$work/pfd1"
"$params" pfd "$work/pfd1" > "$work/pfd1.out" || { echo "FAIL pfd: reduction failed" >&2; fails=$((fails + 1)); }
check pfd_overlap "$(awk '{print $3}' "$work/pfd1.out")" 50e-12 1e-6
check pfd_offset "$(awk '{print $5}' "$work/pfd1.out")" 2.5e-12 1e-6
printf 'reset_overlap_ps = 50.00\ngain = 1.0000\ngain_offset_ps = 3.00\n' > "$work/pfd2"
"$params" pfd "$work/pfd2" > "$work/pfd2.out"
check pfd_offset_negative "$(awk '{print $5}' "$work/pfd2.out")" -3e-12 1e-6
printf 'reset_overlap_ps = 50.00\ngain_offset_ps = 3.00\n' > "$work/pfd3"
must_fail "pfd missing gain" "$params" pfd "$work/pfd3"
printf 'reset_overlap_ps = 5O.00\ngain = 1.0000\ngain_offset_ps = 3.00\n' > "$work/pfd4"
must_fail "pfd garbled overlap" "$params" pfd "$work/pfd4"

# div: synthetic chain on a 1 ps grid; in rises at 400 + 250 k ps, rstb at 1330 ps; every stage
# toggles its output STAGE ps after its input's rising edge; 10 ps edges
div_case() {  # div_case FILE RESET_LEVEL STAGE_PS
  awk -v lvl="$2" -v d="$3" 'BEGIN {
    n = 0
    for (k = 0; k < 40; ++k) { tin[n++] = 400 + 250 * k; tin[n++] = 525 + 250 * k }
    for (s = 1; s <= 4; ++s) { m[s] = 0; st[s] = lvl }
    # stage 1 from the input rising edges after release; then each stage from the one before
    for (k = 0; k < 40; ++k) { t = 400 + 250 * k; if (t > 1330) { tg[1, m[1]++] = t + d } }
    for (s = 2; s <= 4; ++s) {
      v = lvl
      for (j = 0; j < m[s - 1]; ++j) { v = 1 - v; if (v == 1) tg[s, m[s]++] = tg[s - 1, j] + d }
    }
    for (t = 0; t <= 10000; ++t) {
      # in: starts low, toggles at tin[]
      v = 0; for (j = 0; j < n; ++j) v = lvlat(v, t, tin[j]); printf "%.4e %.5f", t * 1e-12, v * 0.7
      r = ramp(t, 1330); printf " %.4e %.5f", t * 1e-12, r * 0.7
      for (s = 1; s <= 4; ++s) { v = lvl; for (j = 0; j < m[s]; ++j) v = lvlat(v, t, tg[s, j]); printf " %.4e %.5f", t * 1e-12, v * 0.7 }
      printf "\n"
    } }
    function ramp(t, tc) { return t <= tc - 5 ? 0 : (t >= tc + 5 ? 1 : (t - tc + 5) / 10) }
    function lvlat(v, t, tc,   r) { r = ramp(t, tc); return v + (1 - 2 * v) * r }' > "$1"
}
echo "params_test: div" >&2
div_case "$work/div_hi.txt" 1 20
"$params" div "$work/div_hi.txt" 0.7 > "$work/div_hi.out" || { echo "FAIL div: reduction failed" >&2; fails=$((fails + 1)); }
check div_delay_reset_high "$(awk '{print $3}' "$work/div_hi.out")" 80e-12 1e-3
check div_edges_reset_high "$(awk '{print $5}' "$work/div_hi.out")" 16 0
div_case "$work/div_lo.txt" 0 20
"$params" div "$work/div_lo.txt" 0.7 > "$work/div_lo.out"
check div_edges_reset_low "$(awk '{print $5}' "$work/div_lo.out")" 1 0
# stages slower than a quarter period: the delay spans more than one input period
div_case "$work/div_slow.txt" 1 80
"$params" div "$work/div_slow.txt" 0.7 > "$work/div_slow.out"
check div_delay_slow "$(awk '{print $3}' "$work/div_slow.out")" 320e-12 1e-3
check div_edges_slow "$(awk '{print $5}' "$work/div_slow.out")" 16 0
head -5000 "$work/div_hi.txt" > "$work/div_cut.txt"
must_fail "div cut short (one fdiv rise)" "$params" div "$work/div_cut.txt" 0.7
sed '300s/^ *[^ ]*/1e-9x/' "$work/div_hi.txt" > "$work/div_bad.txt"
must_fail "div garbled row" "$params" div "$work/div_bad.txt" 0.7

# osc: f = 2 + 0.1 band + vc + 0.1 vf (GHz) on vc, vf = 0, 0.35, 0.7
echo "params_test: osc" >&2
awk 'BEGIN { print "# band vc_V vf_V f_GHz"; for (b = 0; b < 32; ++b) for (i = 0; i < 3; ++i) for (j = 0; j < 3; ++j)
  printf "%d %.5f %.5f %.5f\n", b, 0.35 * i, 0.35 * j, 2 + 0.1 * b + 0.35 * i + 0.035 * j }' > "$work/tune3.dat"
"$params" osc "$work/tune3.dat" 0.7 > "$work/osc.out" || { echo "FAIL osc: reduction failed" >&2; fails=$((fails + 1)); }
check osc_rows "$(grep -c '^osc ' "$work/osc.out")" 288 0
check osc_f "$(awk '$2 == 5 && $3 == 0.35 && $4 == 0.7 {print $5}' "$work/osc.out")" 2.92e9 1e-6
check osc_f_vf "$(awk '$2 == 5 && $3 == 0.7 && $4 == 0.35 {print $5}' "$work/osc.out")" 3.235e9 1e-6
grep -v '^7 ' "$work/tune3.dat" > "$work/tune3_band.dat"
must_fail "osc band missing" "$params" osc "$work/tune3_band.dat" 0.7
sed '20d' "$work/tune3.dat" > "$work/tune3_hole.dat"
must_fail "osc grid point missing" "$params" osc "$work/tune3_hole.dat" 0.7
sed '20s/ [^ ]*$/ 3.1.5/' "$work/tune3.dat" > "$work/tune3_bad.dat"
must_fail "osc garbled f" "$params" osc "$work/tune3_bad.dat" 0.7
must_fail "osc short of vdd" "$params" osc "$work/tune3.dat" 0.735

# startup: the slower pump, in both orders
echo "params_test: startup" >&2
printf 't_up_fine_ns = 150\nt_up_coarse_ns = 210\n' > "$work/st1"
printf 't_up_fine_ns = 210\nt_up_coarse_ns = 150\n' > "$work/st2"
check startup_coarse_slower "$("$params" startup "$work/st1" | awk '{print $2}')" 210e-9 1e-6
check startup_fine_slower "$("$params" startup "$work/st2" | awk '{print $2}')" 210e-9 1e-6
printf 't_up_fine_ns = 150\n' > "$work/st3"
must_fail "startup missing coarse" "$params" startup "$work/st3"

# bandstart: ratio (1 - 0.5 e) + 0.02 e sin(2 pi 100 MHz t + 1), e = exp(-t / 1 us), to 8 us on a
# 0.5 ns grid; each 20 ns cell's mean takes the ripple out (sampled at the grid it would be 0.017 e off)
echo "params_test: bandstart" >&2
bs_case() {  # bs_case FILE END_US
  awk -v end="$2" 'BEGIN { for (k = 0; k * 0.5e-9 <= end * 1e-6 + 1e-15; ++k) { t = k * 0.5e-9
    e = exp(-t / 1e-6); printf "%.6e %.8e\n", t, 1 - 0.5 * e + 0.02 * e * sin(2 * 3.14159265358979 * 1e8 * t + 1) } }' > "$1"
}
bs_case "$work/bs.txt" 8
"$params" bandstart "$work/bs.txt" > "$work/bs.out" || { echo "FAIL bandstart: reduction failed" >&2; fails=$((fails + 1)); }
bs_at() { awk -v t="$1" '$1 == "band_start" && ($2 - t) ^ 2 < 1e-24 {print $3}' "$work/bs.out"; }
check bandstart_records "$(grep -c '^band_start ' "$work/bs.out")" 401 0
check bandstart_first_t "$(awk '$1 == "band_start" {print $2; exit}' "$work/bs.out")" 0 0
check bandstart_last_t "$(awk '$1 == "band_start" {t = $2} END {print t}' "$work/bs.out")" 8e-6 1e-9
check bandstart_at_0 "$(bs_at 0)" "$(awk 'BEGIN { printf "%.6f", 1 - 0.5 * 1e-6 * (1 - exp(-10e-9 / 1e-6)) / 10e-9 }')" 3e-3
check bandstart_at_1us "$(bs_at 1e-6)" "$(awk 'BEGIN { printf "%.6f", 1 - 0.5 * exp(-1) }')" 1e-4
check bandstart_at_3us "$(bs_at 3e-6)" "$(awk 'BEGIN { printf "%.6f", 1 - 0.5 * exp(-3) }')" 1e-4
check bandstart_rising "$(awk '$1 == "band_start" { if (n++ && $2 <= t) bad++; t = $2 } END {print bad + 0}' "$work/bs.out")" 0 0
must_fail "bandstart missing file" "$params" bandstart "$work/none.txt"
sed '200s/^ *[^ ]*/2.1e-9x/' "$work/bs.txt" > "$work/bs_bad.txt"
must_fail "bandstart garbled row" "$params" bandstart "$work/bs_bad.txt"
awk 'NR == 300 { print } { print }' "$work/bs.txt" > "$work/bs_twice.txt"
must_fail "bandstart time not rising" "$params" bandstart "$work/bs_twice.txt"
awk 'NR == 1 { $2 = 0 } { print }' "$work/bs.txt" > "$work/bs_first0.txt"
"$params" bandstart "$work/bs_first0.txt" > "$work/bs_first0.out" || { echo "FAIL bandstart: refused a zero first row" >&2; fails=$((fails + 1)); }
# the first 0.5 ns trapezoid loses half its first row, over the 10 ns of the first cell
check bandstart_first_row_zero "$(awk '$1 == "band_start" {print $3; exit}' "$work/bs_first0.out")" \
  "$(awk -v m="$(bs_at 0)" 'NR == 1 { printf "%.6f", m - 0.5 * $2 * 0.5e-9 / 10e-9 }' "$work/bs.txt")" 1e-4
awk 'NR > 1' "$work/bs.txt" > "$work/bs_late.txt"
"$params" bandstart "$work/bs_late.txt" > "$work/bs_late.out" || { echo "FAIL bandstart: refused a table from 0.5 ns" >&2; fails=$((fails + 1)); }
check bandstart_from_0.5ns "$(awk '$1 == "band_start" && $2 == 0 {print $3}' "$work/bs_late.out")" "$(bs_at 0)" 2e-3
awk '$1 >= 1e-9' "$work/bs.txt" > "$work/bs_later.txt"
must_fail "bandstart from 1 ns" "$params" bandstart "$work/bs_later.txt"
# no current over the first 30 ns, once as 0 and once as -1e-5 of final: the first cell reads 0
awk '$1 < 30e-9 { $2 = 0 } { print }' "$work/bs.txt" > "$work/bs_zero.txt"
"$params" bandstart "$work/bs_zero.txt" > "$work/bs_zero.out" || { echo "FAIL bandstart: refused no current over a cell" >&2; fails=$((fails + 1)); }
check bandstart_zero_cell "$(awk '$1 == "band_start" && $2 == 0 {print $3}' "$work/bs_zero.out")" 0 0
awk '$1 < 30e-9 { $2 = -1e-5 } { print }' "$work/bs.txt" > "$work/bs_tiny.txt"
"$params" bandstart "$work/bs_tiny.txt" > "$work/bs_tiny.out" || { echo "FAIL bandstart: refused -1e-5 of final" >&2; fails=$((fails + 1)); }
check bandstart_tiny_negative "$(awk '$1 == "band_start" && $2 == 0 {print $3}' "$work/bs_tiny.out")" 0 0
awk 'NR == 400 { $2 = -0.2 } { print }' "$work/bs.txt" > "$work/bs_neg.txt"
must_fail "bandstart ratio negative" "$params" bandstart "$work/bs_neg.txt"
awk 'NR == 400 { $2 = -2e-3 } { print }' "$work/bs.txt" > "$work/bs_neg2m.txt"
must_fail "bandstart ratio -0.2 % of final" "$params" bandstart "$work/bs_neg2m.txt"
bs_case "$work/bs_short.txt" 5
must_fail "bandstart last ratio 0.34 % short of 1" "$params" bandstart "$work/bs_short.txt"
awk '{ print $1, $2, $1, $2 }' "$work/bs.txt" > "$work/bs_two.txt"
must_fail "bandstart two vectors" "$params" bandstart "$work/bs_two.txt"

# ring: f = 4 GHz (I / 0.5 mA)^0.7 at 0.1 to 1 mA; the columns swapped would give 1 / 0.7
echo "params_test: ring" >&2
awk 'BEGIN { print "# I_A f_Hz"; for (k = 1; k <= 10; ++k) { i = 1e-4 * k; printf "%.6e %.6e\n", i, 4e9 * (i / 5e-4) ^ 0.7 } }' > "$work/ring.dat"
check ring_exponent "$("$params" ring "$work/ring.dat" | awk '$1 == "ring_exponent" {print $2}')" 0.7 1e-3
must_fail "ring missing file" "$params" ring "$work/none.dat"
sed '4s/ .*/ 2.1e9x/' "$work/ring.dat" > "$work/ring_bad.dat"
must_fail "ring garbled f" "$params" ring "$work/ring_bad.dat"
sed '4s/ .*/ 0/' "$work/ring.dat" > "$work/ring_zero.dat"
must_fail "ring point with no frequency" "$params" ring "$work/ring_zero.dat"
head -3 "$work/ring.dat" > "$work/ring_two.dat"
must_fail "ring two points" "$params" ring "$work/ring_two.dat"
awk '!/^#/ { printf "%.6e %.6e\n", $1, 4e9 * ($1 / 5e-4) ^ 3.5 }' "$work/ring.dat" > "$work/ring_steep.dat"
must_fail "ring exponent 3.5" "$params" ring "$work/ring_steep.dat"

# model figures: worst of unequal runs, in both orders
echo "params_test: model figures" >&2
figures=$root/build/bin/model_figures
printf 'lock_us = 3.1\nband = 7\ncount = 128\n' > "$work/c225"
printf 'lock_us = 7.2\nband = 9\ncount = 128\n' > "$work/c250"
printf 'lock_us = 5.0\nband = 12\ncount = 128\n' > "$work/c275"
printf 'bw_mhz = 6.5\npm_deg = 61\n' > "$work/a225"
printf 'bw_mhz = 9.5\npm_deg = 58\n' > "$work/a275"
"$figures" cold 225e6 "$work/c225" cold 250e6 "$work/c250" cold 275e6 "$work/c275" \
  ac 225e6 "$work/a225" ac 275e6 "$work/a275" > "$work/fig1" || { echo "FAIL figures: failed" >&2; fails=$((fails + 1)); }
"$figures" ac 275e6 "$work/a275" ac 225e6 "$work/a225" cold 275e6 "$work/c275" \
  cold 250e6 "$work/c250" cold 225e6 "$work/c225" > "$work/fig2" || { echo "FAIL figures: failed" >&2; fails=$((fails + 1)); }
for f in fig1 fig2; do
  get() { awk -v k="$1" '$1 == k {print $3}' "$work/$f"; }
  check "$f lock_us" "$(get lock_us)" 7.2 1e-6
  check "$f bw_min_mhz" "$(get bw_min_mhz)" 6.5 1e-6
  check "$f bw_max_mhz" "$(get bw_max_mhz)" 9.5 1e-6
  check "$f pm_min_deg" "$(get pm_min_deg)" 58 1e-6
  check "$f band_250" "$(get band_250)" 9 0
  check "$f lock_us_275" "$(get lock_us_275)" 5.0 1e-6
done
# model figures with drift runs: worst of unequal runs, in both orders
printf 'lock_held = 1\nsearches = 0\nerr_max_ps = 4.5\nvc_margin_v = 0.08\n' > "$work/d225"
printf 'lock_held = 0\nsearches = 2\nerr_max_ps = 2000\nvc_margin_v = 0.12\n' > "$work/d250"
printf 'lock_held = 1\nsearches = 1\nerr_max_ps = 6.5\nvc_margin_v = -0.02\n' > "$work/d275"
"$figures" cold 225e6 "$work/c225" ac 225e6 "$work/a225" drift 225e6 "$work/d225" drift 250e6 "$work/d250" \
  drift 275e6 "$work/d275" > "$work/fig3" || { echo "FAIL figures with drift: failed" >&2; fails=$((fails + 1)); }
"$figures" drift 275e6 "$work/d275" drift 250e6 "$work/d250" drift 225e6 "$work/d225" cold 225e6 "$work/c225" \
  ac 225e6 "$work/a225" > "$work/fig4" || { echo "FAIL figures with drift: failed" >&2; fails=$((fails + 1)); }
for f in fig3 fig4; do
  get() { awk -v k="$1" '$1 == k {print $3}' "$work/$f"; }
  check "$f drift_lock_held" "$(get drift_lock_held)" 0 0
  check "$f drift_searches" "$(get drift_searches)" 3 0
  check "$f drift_err_max_ps" "$(get drift_err_max_ps)" 2000 1e-6
  check "$f drift_vc_margin_v" "$(get drift_vc_margin_v)" -0.02 1e-6
  check "$f drift_err_225_ps" "$(get drift_err_225_ps)" 4.5 1e-6
  check "$f drift_vc_margin_250_v" "$(get drift_vc_margin_250_v)" 0.12 1e-6
done
"$figures" cold 225e6 "$work/c225" ac 225e6 "$work/a225" drift 225e6 "$work/d225" drift 275e6 "$work/d275" > "$work/fig5" \
  || { echo "FAIL figures with drift: failed" >&2; fails=$((fails + 1)); }
check "fig5 drift_lock_held" "$(awk '$1 == "drift_lock_held" {print $3}' "$work/fig5")" 1 0
[ -z "$(grep drift "$work/fig1")" ] && echo "ok   no drift figures without drift runs" >&2 \
  || { echo "FAIL drift figures printed without drift runs" >&2; fails=$((fails + 1)); }
printf 'lock_held = 1\nerr_max_ps = 4.5\nvc_margin_v = 0.08\n' > "$work/d_nosearch"
must_fail "figures drift without searches" "$figures" cold 225e6 "$work/c225" ac 225e6 "$work/a225" drift 225e6 "$work/d_nosearch"
printf 'lock_held = 2\nsearches = 0\nerr_max_ps = 4.5\nvc_margin_v = 0.08\n' > "$work/d_held2"
must_fail "figures drift lock_held not 0 or 1" "$figures" cold 225e6 "$work/c225" ac 225e6 "$work/a225" drift 225e6 "$work/d_held2"

printf 'band = 7\n' > "$work/c_nolock"
must_fail "figures missing lock_us" "$figures" cold 225e6 "$work/c_nolock" ac 225e6 "$work/a225"
printf 'lock_us = nan\nband = 7\n' > "$work/c_nan"
must_fail "figures lock_us not a number" "$figures" cold 225e6 "$work/c_nan" ac 225e6 "$work/a225"
must_fail "figures no ac run" "$figures" cold 225e6 "$work/c225"
must_fail "figures missing file" "$figures" cold 225e6 "$work/none" ac 225e6 "$work/a225"

if [ "$fails" -ne 0 ]; then echo "params_test: $fails failed" >&2; exit 1; fi
echo "params_test: all passed" >&2

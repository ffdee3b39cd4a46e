#!/bin/bash
# cell_subset tests
set -uo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
bin=$root/build/bin/cell_subset
. "$root/tests/meas/lib.sh"

# write a netlist: top calls mid, mid calls a kit-like leaf on a continued line with $ comments,
# a second mid follows (ngspice keeps the first), and spare is called by nothing
echo "cell_subset: writing the cases into $work" >&2
cat > "$work/cells.sp" << 'N'
* netlist title
.param wire=1
.subckt top a b
xm a b
+ MID
R1 a b 1k
.ends top
.subckt mid a b
xl a b LEAF_X1 w=2 $X=0.1 $Y=0.2
.ends
.SUBCKT Leaf_x1 a b
NM0 a b b b nmos_rvt l=2e-08 nfin=2 $X=0.071
.ENDS
.subckt spare a
R1 a 0 1
.ends
.subckt mid a b
R9 a b 9
.ends
N

# kept and dropped
echo "cell_subset: known answers" >&2
"$bin" top < "$work/cells.sp" > "$work/out.sp" 2> "$work/err" || bad "a plain run exits 0"
names=$(awk 'tolower($1) == ".subckt" { print tolower($2) }' "$work/out.sp" | tr '\n' ' ')
[ "$names" = "top mid leaf_x1 mid " ] && ok "cells kept in order: $names" || bad "cells kept in order: '$names', want 'top mid leaf_x1 mid '"
grep -q '^\.param wire=1$' "$work/out.sp" && grep -q '^\* netlist title$' "$work/out.sp" \
  && ok "top-level lines kept" || bad "top-level lines kept"
grep -qi 'spare' "$work/out.sp" && bad "an unused cell dropped" || ok "an unused cell dropped"
[ "$(grep -c . "$work/out.sp")" = 16 ] && ok "16 lines written" || bad "16 lines written, got $(grep -c . "$work/out.sp")"

# a cell that is not there, and a definition left open, must fail
echo "cell_subset: bad input must fail" >&2
"$bin" nothere < "$work/cells.sp" > /dev/null 2>&1 && bad "a missing cell fails" || ok "a missing cell fails"
sed '/^\.ends top$/d' "$work/cells.sp" > "$work/open.sp"
"$bin" top < "$work/open.sp" > /dev/null 2>&1 && bad "a .subckt inside another fails" || ok "a .subckt inside another fails"
head -3 "$work/cells.sp" > "$work/short.sp"
"$bin" top < "$work/short.sp" > /dev/null 2>&1 && bad "a cell with no .ends fails" || ok "a cell with no .ends fails"
"$bin" < "$work/cells.sp" > /dev/null 2>&1 && bad "no cell named fails" || ok "no cell named fails"

echo "cell_subset tests: $fails failed" >&2
exit $((fails > 0))

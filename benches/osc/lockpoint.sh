#!/bin/bash
# Band and vc for given frequencies
# Usage: benches/osc/lockpoint.sh RUN_DIR JOBS STEP FTARGET...
# RUN_DIR holds header.spice and cells.spice. Prints "b0 b1 b2 b3 b4 vc" (band bits LSB first) a
# target: the band whose vc for it lies nearest the middle of 0.2 to 0.5 V with vf at mid-rail,
# found within 0.2 % by the quad bench's nominal decks (the source's DC table over 32 bands, then
# ring transients with the lanes' real loads, searched by secant over the ring's f(I)). Leaves
# lp_tune.dat, the "band vc f_GHz" table of every band from the same runs, close near the targets.
set -euo pipefail
usage="usage: benches/osc/lockpoint.sh RUN_DIR JOBS STEP FTARGET..."
[ $# -ge 4 ] || { echo "$usage" >&2; exit 1; }
run=$(cd "$1" && pwd)
jobs=$2
step=$3
shift 3
targets=("$@")
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
bin=$root/build/bin
vcmin=0.2
vcmax=0.5
tol=0.002
say() { echo "lockpoint: $*" >&2; }

for f in "$run/header.spice" "$run/cells.spice" "$bin/quad"; do
  [ -e "$f" ] || { say "missing $f"; exit 1; }
done
export SPICE_USERINIT_DIR=${SPICE_USERINIT_DIR:-$root/build/spice}
vdd=$(sed -n 's/^\.param vdd *= *\([0-9.eE+-]*\).*/\1/p' "$run/header.spice" | head -1)
[ -n "$vdd" ] || { say "no vdd in header.spice"; exit 1; }
cp "$root/benches/quad/osc.sp" "$root/benches/quad/source.sp" "$run/"
cd "$run"
rm -f src_0_* src0.dat lp_*.sp lp_*.log lp_*.dat lp_*.out

# An aborted run can still exit 0, so read its log too.
spice() {  # spice DECK LOG
  ngspice -b "$1" > "$2" 2>&1 || { tail -5 "$2" >&2; echo "lockpoint: ngspice failed on $1" >&2; return 1; }
  if grep -Eq '^(Error|ERROR)|Timestep too small|simulation\(s\) aborted|failed!|IC on non-existent node' "$2"; then
    grep -E '^(Error|ERROR)|Timestep too small|aborted|failed!|IC on non-existent' "$2" | head -3 >&2
    echo "lockpoint: $1 did not run clean (see $PWD/$2)" >&2; return 1
  fi
  grep -q '^quad_[a-z]*_*done = 1' "$2" || { echo "lockpoint: $1 stopped early" >&2; return 1; }
}

# one nominal ring transient: NAME CODE VC TSTOP
one() {
  local name=$1 code=$2 vc=$3 tstop=$4 k expr
  expr="s|@CELLS@|cells.spice|; s/@M@//g; s/@VC@/$vc/; s/@VDD@/$vdd/g; s/@TSTOP@/$tstop/; s/@OUT@/lp_$name.dat/"
  for k in 0 1 2 3 4; do expr="$expr; s/@B$k@/$((code >> k & 1))/"; done
  for k in 0 1 2 3 4 5 6 7; do expr="$expr; s/@T$k@//"; done
  sed -e "$expr" -e "s/^tran 2p \(.*\) 0 2p$/tran $step \1 0 $step/" -e "s/^\.control$/$holds\n.control/" osc.sp > "lp_$name.sp"
  grep -q "^tran $step " "lp_$name.sp" && grep -q '^\.ic v(xd315\.q)' "lp_$name.sp" \
    || { echo "lockpoint: no tran or .control line to set in osc.sp" >&2; return 1; }
  if ! spice "lp_$name.sp" "lp_$name.log"; then
    [ "$step" != 1p ] && grep -q 'Timestep too small' "lp_$name.log" || return 1
    echo "lockpoint: $name: stopped at $step steps; rerun at 1 ps" >&2
    sed -i "s/^tran $step \(.*\) 0 $step$/tran 1p \1 0 1p/" "lp_$name.sp"
    spice "lp_$name.sp" "lp_$name.log" || return 1
  fi
  "$bin/quad" run "lp_$name.dat" 1.2e-9 "$vdd" > "lp_$name.out" || { echo "lockpoint: no frequency from run $name" >&2; return 1; }
  rm -f "lp_$name.dat"
  echo "lockpoint: $name (band $code, vc $vc V): $(awk '$1 == "f_hz" {printf "%.4f GHz", $3 * 1e-9}' "lp_$name.out")" >&2
}
export -f spice one
export bin vdd step

# Hold every divider's latches for the operating point, released at the start: at ff -40 C
# Newton finds no operating point with them free.
holds=
for d in xdiv1 xdiv2 xdiv3 xdiv4 xd135 xd225 xd315; do
  holds="$holds\\n.ic v($d.q)=$vdd v($d.qi)=0 v($d.n1)=$vdd v($d.n1b)=0 v($d.n2)=$vdd v($d.n2b)=0"
done
holds=${holds#\\n}
export holds

# source current by band, vr at 0.4 V
say "source current: 32 bands, vc $vcmin to $vcmax V"
sed -e "s|@CELLS@|cells.spice|; s/@M@//g; s/@CODES@/$(seq -s ' ' 0 31)/; s/@OUT@/src_0_/" source.sp > lp_src.sp
spice lp_src.sp lp_src.log
for code in $(seq 0 31); do awk '{ print $2, $1, $3 }' "src_0_$code"; done > src0.dat

# ring frequency at three bands
say "ring frequency at bands 2, 15, 29, vc 0.35 V"
batch() { xargs -P "$jobs" -L 1 bash -c '"$@"' job; }
printf 'one probe%s %s 0.35 3.0e-9\n' 2 2 15 15 29 29 | batch
for code in 2 15 29; do echo "probe$code $code 0.35"; done > lp_runs.dat

# secant rounds, runs shared; settle 1.2 ns, then five periods
declare -A chosen
for round in 1 2 3 4 5; do
  while read -r name code vc; do echo "$code $vc $(awk '$1 == "f_hz" {print $3}' "lp_$name.out")"; done < lp_runs.dat > lp_points.dat
  todo=
  for i in "${!targets[@]}"; do
    [ -z "${chosen[$i]:-}" ] || continue
    read -r verdict code vc <<< "$("$bin/quad" pick src0.dat lp_points.dat "${targets[$i]}" "$tol" "$vcmin" "$vcmax")"
    [ -n "$verdict" ] || { say "no pick for ${targets[$i]} Hz"; exit 1; }
    if [ "$verdict" = done ]; then chosen[$i]="$code $vc"; continue; fi
    todo="${todo}one s${i}_$round $code $vc $(awk -v f="${targets[$i]}" 'BEGIN { printf "%.4e", 1.2e-9 + 5 / f }')\n"
  done
  [ -n "$todo" ] || break
  say "search round $round"
  printf "$todo" | batch
  printf "$todo" | awk '{ print $2, $3, $4 }' >> lp_runs.dat
done

# the table from every run, then the points
"$bin/quad" tune src0.dat lp_points.dat > lp_tune.dat
for i in "${!targets[@]}"; do
  [ -n "${chosen[$i]:-}" ] || { say "no band and vc within $tol of ${targets[$i]} Hz after five rounds"; exit 1; }
  read -r code vc <<< "${chosen[$i]}"
  for k in 0 1 2 3 4; do printf '%d ' $((code >> k & 1)); done
  echo "$vc"
done

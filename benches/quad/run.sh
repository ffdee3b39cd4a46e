#!/bin/bash
# Quadrature bench
# Usage: benches/quad/run.sh RUN_DIR
# RUN_DIR holds header.spice and cells.spice. QUAD_JOBS sets the ngspice runs at once (4).
set -euo pipefail
run=${1:?usage: benches/quad/run.sh RUN_DIR}
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
bin=$root/build/bin
jobs=${QUAD_JOBS:-4}
seeds=30
sigma=15
vcmin=0.2
vcmax=0.5
tol=0.002
labels=(3g6 4g0 4g4)
targets=(3.6e9 4.0e9 4.4e9)
say() { echo "quad: $*" >&2; }

for f in "$run/header.spice" "$run/cells.spice" "$bin/quad" "$bin/mismatch"; do
  [ -e "$f" ] || { say "missing $f"; exit 1; }
done
export SPICE_USERINIT_DIR=${SPICE_USERINIT_DIR:-$root/build/spice}
vdd=$(sed -n 's/^\.param vdd *= *\([0-9.eE+-]*\).*/\1/p' "$run/header.spice" | head -1)
wire=$(sed -n 's/^\.param wire *= *\([0-9.eE+-]*\).*/\1/p' "$run/header.spice" | head -1)
[ -n "$vdd" ] && [ -n "$wire" ] || { say "no vdd or wire in header.spice"; exit 1; }
cp "$here/osc.sp" "$here/source.sp" "$run/"
cd "$run"
rm -f quad_cells.spice src_* ./*.out ./*.dat ./*.held ./*.fine q_*.sp q_*.log q_*.err mm_*.spice mm_jobs.txt
say "vdd $vdd V, wire $wire, $jobs runs at once"

# the five cells alone, so a run does not parse the kit's 7 MB
# ngspice keeps a subcircuit's first definition, and so does this.
used="bias vco_src vco_ring tapbuf div2"
awk -v used="$used" 'BEGIN { n = split(used, u); for (i = 1; i <= n; i++) want[u[i]] = 1 }
  $1 == ".subckt" { on = ($2 in want) && !seen[$2]++ } on { print } $1 == ".ends" { on = 0 }' \
  cells.spice > quad_cells.spice
for c in $used; do
  grep -q "^\.subckt $c " quad_cells.spice || { say "no subcircuit $c in cells.spice"; exit 1; }
done

# An aborted run can still exit 0, so read its log too.
spice() {  # spice DECK LOG
  if ! ngspice -b "$1" > "$2" 2>&1; then
    tail -5 "$2" >&2; echo "quad: ngspice failed on $1 (see $PWD/$2)" >&2; return 1
  fi
  if grep -Eq '^(Error|ERROR)|Timestep too small|simulation\(s\) aborted|failed!|IC on non-existent node' "$2"; then
    grep -E '^(Error|ERROR)|Timestep too small|aborted|failed!|IC on non-existent' "$2" | head -3 >&2
    echo "quad: $1 did not run clean (see $PWD/$2)" >&2; return 1
  fi
  grep -q '^quad_[a-z]*_*done = 1' "$2" || { echo "quad: $1 stopped early" >&2; return 1; }
}

# plain cells or a seed's offset copies
cells() { [ "$1" = 0 ] && echo quad_cells.spice || echo "quad_cells.spice\n.include mm_$1.spice"; }
suffix() { [ "$1" = 0 ] || echo "_m$2"; }

# one transient: NAME CODE VC TSTOP DRAW
one() {
  local name=$1 code=$2 vc=$3 tstop=$4 draw=$5 k
  local expr="s|@CELLS@|$(cells "$draw")|; s/@M@/$(suffix "$draw" 0)/g; s/@VC@/$vc/; s/@VDD@/$vdd/g"
  expr="$expr; s/@TSTOP@/$tstop/; s/@OUT@/q_$name.dat/"
  for k in 0 1 2 3 4; do expr="$expr; s/@B$k@/$((code >> k & 1))/"; done
  for k in 0 1 2 3 4 5 6 7; do expr="$expr; s/@T$k@/$(suffix "$draw" $k)/"; done
  sed -e "$expr" osc.sp > "q_$name.sp"
  if ! spice "q_$name.sp" "q_$name.log" 2> "q_$name.err"; then
    if grep -q 'operating point could not be simulated' "q_$name.log"; then
      # With no operating point at the ring's mid-point, hold the ring nodes at 0.19 V, about
      # their running mean, so both inputs of every tap start alike.
      echo "quad: $name: no operating point; rerun with the ring held at 0.19 V" >&2
      sed -i 's/^\.control$/.ic v(p0)=0.19 v(p1)=0.19 v(p2)=0.19 v(p3)=0.19 v(n0)=0.19 v(n1)=0.19 v(n2)=0.19 v(n3)=0.19\n.control/' "q_$name.sp"
      spice "q_$name.sp" "q_$name.log" || return 1
      touch "$name.held"
    elif grep -q 'Timestep too small' "q_$name.log"; then
      # 2 ps moved quad 0.012 deg, duty 0.01 % and f 0.03 % against 1 ps (tt, seed 1)
      echo "quad: $name: stopped at 2 ps steps; rerun at 1 ps" >&2
      sed -i 's/^tran 2p \(.*\) 0 2p$/tran 1p \1 0 1p/' "q_$name.sp"
      spice "q_$name.sp" "q_$name.log" || return 1
      touch "$name.fine"
    else
      cat "q_$name.err" >&2; return 1
    fi
  fi
  "$bin/quad" run "q_$name.dat" 1.2e-9 "$vdd" > "$name.out" || { echo "quad: no figures from run $name" >&2; return 1; }
  rm -f "q_$name.dat"
  echo "quad: $name (band $code, vc $vc V, draw $draw): $(awk '$1 == "f_hz" {printf "%.4f GHz", $3 * 1e-9}' "$name.out")" >&2
}

# source DC table of a draw, 32 bands x 13 vc
source_table() {
  local draw=$1
  sed -e "s|@CELLS@|$(cells "$draw")|; s/@M@/$(suffix "$draw" 0)/g; s/@OUT@/src_$draw.txt/" \
    source.sp > "q_src$draw.sp"
  spice "q_src$draw.sp" "q_src$draw.log" || return 1
  awk '{ print $2, $1, $3 }' "src_$draw.txt" > "src$draw.dat"
  local rows
  rows=$(wc -l < "src$draw.dat")
  [ "$rows" = 416 ] || { echo "quad: source table $draw has $rows rows, not 416" >&2; return 1; }
}
export -f spice cells suffix one source_table
export bin vdd

# parallel runs, one a line of stdin
batch() { xargs -P "$jobs" -L 1 bash -c '"$@"' job; }

# settle 1.2 ns, then five periods
tstop() { awk -v f="$1" 'BEGIN { printf "%.4e", 1.2e-9 + 5 / f }'; }

# source current by band, vr at 0.4 V
say "source current: 32 bands, vc $vcmin to $vcmax V"
source_table 0

# ring frequency at three bands
say "ring frequency at bands 2, 15, 29, vc 0.35 V"
printf 'one probe%s %s 0.35 3.0e-9 0\n' 2 2 15 15 29 29 | batch
for code in 2 15 29; do echo "probe$code $code 0.35"; done > runs.dat
points() { while read -r name code vc; do echo "$code $vc $(awk '$1 == "f_hz" {print $3}' "$name.out")"; done < runs.dat; }

# secant search for band and vc, runs shared
declare -A chosen
for round in 1 2 3 4 5; do
  points > points.dat
  todo=
  for i in 0 1 2; do
    [ -z "${chosen[$i]:-}" ] || continue
    read -r verdict code vc <<< "$("$bin/quad" pick src0.dat points.dat "${targets[$i]}" "$tol" "$vcmin" "$vcmax")"
    if [ "$verdict" = done ]; then chosen[$i]="$code $vc"; continue; fi
    todo="${todo}one s${labels[$i]}_$round $code $vc $(tstop "${targets[$i]}") 0\n"
  done
  [ -n "$todo" ] || break
  say "search round $round"
  printf "$todo" | batch
  printf "$todo" | awk '{ print $2, $3, $4 }' >> runs.dat
done
for i in 0 1 2; do
  [ -n "${chosen[$i]:-}" ] || { say "no band and vc within $tol of ${targets[$i]} Hz after five rounds"; exit 1; }
done

# nominal figures
for i in 0 1 2; do
  read -r code vc <<< "${chosen[$i]}"
  name=$(awk -v c="$code" -v v="$vc" '$2 == c && $3 + 0 == v + 0 { n = $1 } END { print n }' runs.dat)
  [ -n "$name" ] || { say "no run at band $code, vc $vc"; exit 1; }
  cp "$name.out" "nom_${labels[$i]}.out"
  echo "band_${labels[$i]} = $code"
  echo "vc_${labels[$i]} = $vc"
done

# offset copies, one set a seed
say "threshold offsets: $seeds seeds, $sigma mV at one fin"
for seed in $(seq 1 $seeds); do
  "$bin/mismatch" "$seed" "$sigma" bias vco_src vco_ring tapbuf:8 < cells.spice 2> /dev/null \
    | sed -n '/^\* offset copies/,$p' > "mm_$seed.spice"
  grep -q '^\.subckt tapbuf_m7 ' "mm_$seed.spice" || { say "no offset copies for seed $seed"; exit 1; }
done

# retune each seed to the nominal current, as the loop would
say "source current of every seed: 32 bands"
for seed in $(seq 1 $seeds); do echo "source_table $seed"; done | batch
for seed in $(seq 1 $seeds); do
  for i in 0 1 2; do
    read -r code vc <<< "${chosen[$i]}"
    point=$("$bin/quad" match src0.dat "src$seed.dat" "$code" "$vc" "$vcmin" "$vcmax") \
      || { say "seed $seed: its source reaches no band and vc for ${targets[$i]} Hz"; exit 1; }
    echo "one mm_${labels[$i]}_$seed $point $(tstop "${targets[$i]}") $seed"
  done
done > mm_jobs.txt
say "mismatch runs: $(wc -l < mm_jobs.txt)"
batch < mm_jobs.txt

# worst of the draws, of each frequency, nominal
"$bin/quad" worst mm_*.out | awk '$1 ~ /^(quad|duty)/ { print } $1 ~ /^f_m/ { sub(/^f_/, "f_mm_", $1); print }'
for i in 0 1 2; do
  "$bin/quad" worst mm_"${labels[$i]}"_*.out | awk -v l="${labels[$i]}" '$1 ~ /^(quad|duty)/ { print $1 "_" l, $2, $3 }'
done
"$bin/quad" worst nom_*.out | awk '$1 ~ /^(quad|duty|taps)/ { print $1 "_nom", $2, $3 }'
for i in 0 1 2; do
  awk -v l="${labels[$i]}" '$1 == "f_hz" { printf "f_%s_ghz = %.4f\n", l, $3 * 1e-9 }' "nom_${labels[$i]}.out"
done
echo "seeds = $(ls mm_*_*.out | sed 's/^mm_[^_]*_//; s/\.out$//' | sort -un | wc -l)"
echo "sigma_1fin_mv = $sigma"
echo "runs_ring_held = $(ls | grep -c '\.held$' || true)"
echo "runs_fine_step = $(ls | grep -c '\.fine$' || true)"

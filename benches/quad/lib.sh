# Quad deck steps
# Sourced by benches/quad/run.sh and benches/osc/lockpoint.sh. The caller sets tag (its name in
# messages) and jobs, and may set step (2p) and save_state (each run keeps its last point, from
# which warm runs start). Every run is quad.sp, the dividers as their clock loads.
quad_dir=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
. "$quad_dir/../lib.sh"
bin=$(cd "$quad_dir/../.." && pwd)/build/bin
step=${step:-2p}
save_state=${save_state:-}
vcmin=0.2
vcmax=0.5
tol=0.002
say() { echo "$tag: $*" >&2; }

# check the inputs, read vdd, then start the run folder afresh
prepare() {  # prepare RUN_DIR BINARY...
  local run=$1 f
  shift
  for f in "$run/header.spice" "$run/cells.spice" "$@"; do
    [ -e "$f" ] || { say "missing $f"; return 1; }
  done
  export SPICE_USERINIT_DIR=${SPICE_USERINIT_DIR:-$quad_dir/../../build/spice}
  vdd=$(sed -n 's/^\.param vdd *= *\([0-9.eE+-]*\).*/\1/p' "$run/header.spice" | head -1)
  [ -n "$vdd" ] || { say "no vdd in header.spice"; return 1; }
  export vdd
  cp "$quad_dir/source.sp" "$quad_dir/quad.sp" "$quad_dir/taps.sp" "$run/"
  cd "$run"
  rm -f quad_cells.spice src_* ./*.out ./*.dat ./*.held ./*.fine ./*.state ./*.nodeset ./*.stepped \
    q_*.sp q_*.log q_*.err mm_*.spice mm_jobs.txt
  take_cells
}

# copy the five cells alone, so a run does not parse the kit's 7 MB
# ngspice keeps a subcircuit's first definition, and so does this.
take_cells() {
  local used="bias vco_src vco_ring tapbuf div2" c
  awk -v used="$used" 'BEGIN { n = split(used, u); for (i = 1; i <= n; i++) want[u[i]] = 1 }
    $1 == ".subckt" { on = ($2 in want) && !seen[$2]++ } on { print } $1 == ".ends" { on = 0 }' \
    cells.spice > quad_cells.spice
  for c in $used; do
    grep -q "^\.subckt $c " quad_cells.spice || { say "no subcircuit $c in cells.spice"; return 1; }
  done
}

# An aborted run can still exit 0, so read its log too.
spice() {  # spice DECK LOG
  if ! slot ngspice -b "$1" > "$2" 2>&1; then
    tail -5 "$2" >&2; say "ngspice failed on $1 (see $PWD/$2)"; return 1
  fi
  if grep -Eq '^(Error|ERROR)|Timestep too small|simulation\(s\) aborted|failed!|IC on non-existent node' "$2"; then
    grep -E '^(Error|ERROR)|Timestep too small|aborted|failed!|IC on non-existent' "$2" | head -3 >&2
    say "$1 did not run clean (see $PWD/$2)"; return 1
  fi
  grep -q '^quad_[a-z]*_*done = 1' "$2" || { say "$1 stopped early"; return 1; }
}

# Start quad.sp from rest: the ring sits at its mid-point until a kick. Each tap's latches are
# held in one state for the operating point and released at the start, because with threshold
# offsets Newton finds no operating point for the latched first stage. Newton from zero fails
# on this deck, so the operating point starts with gmin stepping.
cold_start() {
  local t
  echo "Ik 0 p0 pulse(0 20u 5p 5p 5p 20p 1)"
  for t in $taps; do echo ".ic v($t.x)=0 v($t.y)=$vdd v($t.u)=$vdd v($t.w)=0"; done
  echo ".option noopiter"
}

# plain cells or a seed's offset copies
cells() { [ "$1" = 0 ] && echo quad_cells.spice || echo "quad_cells.spice\n.include mm_$1.spice"; }
suffix() { [ "$1" = 0 ] || echo "_m$2"; }

# the running state: ring, its supply, lanes and every tap's inner nodes
taps="xt0 xt45 xt90 xt135 xt180 xt225 xt270 xt315"
state_nodes="p0 p1 p2 p3 n0 n1 n2 n3 vr clk0 clk45 clk90 clk135 clk180 clk225 clk270 clk315
  $(for t in $taps; do printf '%s.g1 %s.g2 %s.x %s.y %s.u %s.w %s.e ' $t $t $t $t $t $t $t; done)"
state_vectors=$(for n in $state_nodes; do printf 'v(%s) ' "$n"; done)

# a run's deck from its template: NAME CODE VC TSTOP DRAW
deck_expr() {
  local name=$1 code=$2 vc=$3 tstop=$4 draw=$5 k
  local expr="s|@CELLS@|$(cells "$draw")|; s/@M@/$(suffix "$draw" 0)/g; s/@VC@/$vc/; s/@VDD@/$vdd/g"
  expr="$expr; s/@TSTOP@/$tstop/; s/@OUT@/q_$name.dat/; s/^tran 2p \(.*\) 0 2p$/tran $step \1 0 $step/"
  for k in 0 1 2 3 4; do expr="$expr; s/@B$k@/$((code >> k & 1))/"; done
  for k in 0 1 2 3 4 5 6 7; do expr="$expr; s/@T$k@/$(suffix "$draw" $k)/"; done
  echo "$expr"
}

# run a deck that stopped at the step again at 1 ps
# 2 ps moved quad 0.012 deg, duty 0.01 % and f 0.03 % against 1 ps (tt, seed 1)
fine_rerun() {  # fine_rerun NAME
  say "$1: stopped at $step steps; rerun at 1 ps"
  sed -i "s/^tran $step \(.*\) 0 $step$/tran 1p \1 0 1p/" "q_$1.sp"
  spice "q_$1.sp" "q_$1.log" || return 1
  touch "$1.fine"
}

# one transient: NAME CODE VC TSTOP DRAW
one() {
  local name=$1 code=$2 vc=$3 tstop=$4 draw=$5
  sed -e "$(deck_expr "$@")" quad.sp > "q_$name.sp"
  grep -q "^tran $step " "q_$name.sp" && grep -q '^\.control$' "q_$name.sp" && grep -q '^@START@$' "q_$name.sp" \
    || { say "no tran, .control or start line to set in quad.sp"; return 1; }
  cold_start > "q_$name.start"
  sed -i -e "/^@START@$/r q_$name.start" -e '/^@START@$/d' "q_$name.sp"
  [ -z "$save_state" ] || sed -i -e "s/^\.save .*/& $state_vectors/" \
    -e "s/^wrdata .*/&\nwrdata q_$name.state.dat $state_vectors/" "q_$name.sp"
  local ok=0
  spice "q_$name.sp" "q_$name.log" 2> "q_$name.err" && ok=1
  if [ $ok = 0 ]; then
    if grep -q 'operating point could not be simulated' "q_$name.log"; then
      # With no operating point at the ring's mid-point, hold the ring nodes at 0.19 V, about
      # their running mean, so both inputs of every tap start alike.
      say "$name: no operating point; rerun with the ring held at 0.19 V"
      sed -i 's/^\.control$/.ic v(p0)=0.19 v(p1)=0.19 v(p2)=0.19 v(p3)=0.19 v(n0)=0.19 v(n1)=0.19 v(n2)=0.19 v(n3)=0.19\n.control/' "q_$name.sp"
      spice "q_$name.sp" "q_$name.log" || return 1
      touch "$name.held"
    elif [ "$step" != 1p ] && grep -q 'Timestep too small' "q_$name.log"; then
      fine_rerun "$name" || return 1
    else
      cat "q_$name.err" >&2; return 1
    fi
  fi
  "$bin/quad" run "q_$name.dat" 1.2e-9 "$vdd" > "$name.out" || { say "no figures from run $name"; return 1; }
  rm -f "q_$name.dat"
  if [ -n "$save_state" ]; then
    tail -1 "q_$name.state.dat" | awk -v nodes="$state_nodes" '{ n = split(nodes, v)
      if (NF != n + 1) exit 1; for (i = 1; i <= n; i++) print v[i], $(i + 1) }' > "$name.state" \
      || { say "no state from run $name"; return 1; }
    rm -f "q_$name.state.dat"
  fi
  say "$name (band $code, vc $vc V, draw $draw): $(awk '$1 == "f_hz" {printf "%.4f GHz", $3 * 1e-9}' "$name.out")"
}

# source DC table of a draw, 32 bands x 13 vc
source_table() {
  local draw=$1 rows
  sed -e "s|@CELLS@|$(cells "$draw")|; s/@M@/$(suffix "$draw" 0)/g; s/@OUT@/src_$draw.txt/" \
    source.sp > "q_src$draw.sp"
  spice "q_src$draw.sp" "q_src$draw.log" || return 1
  awk '{ print $2, $1, $3 }' "src_$draw.txt" > "src$draw.dat"
  rows=$(wc -l < "src$draw.dat")
  [ "$rows" = 416 ] || { say "source table $draw has $rows rows, not 416"; return 1; }
}
# trip points of a draw's eight taps
tap_trips() {  # tap_trips DRAW
  local draw=$1 k expr="s|@CELLS@|$(cells "$1")|; s/@VDD@/$vdd/g; s/@OUT@/taps$1.dat/"
  for k in 0 1 2 3 4 5 6 7; do expr="$expr; s/@T$k@/$(suffix "$draw" $k)/"; done
  sed -e "$expr" taps.sp > "q_taps$draw.sp"
  spice "q_taps$draw.sp" "q_taps$draw.log" || return 1
  awk 'NF != 9 { exit 1 }' "taps$draw.dat" || { say "no trip points of draw $draw"; return 1; }
}

# one transient from a nominal run's state: NAME CODE VC TSTOP DRAW STATE [NODESET]
# Each tap's gates move by its trip point's offset from the nominal one. The nodeset, the
# nominal warm run's operating point, spares the gmin stepping. A run that finds no
# operating point with it goes again without it.
warm() {
  local name=$1 code=$2 vc=$3 tstop=$4 draw=$5 state=$6 nodeset=${7:-}
  awk -v taps="$taps" 'FNR == 1 { f++ }
    f == 1 { for (i = 2; i <= NF; i++) nominal[i - 1] = $i; next }
    f == 2 { n = split(taps, t); for (i = 1; i <= n; i++) shift[t[i]] = $(i + 1) - nominal[i]; next }
    { split($1, p, "."); v = $2; if (p[2] == "g1" || p[2] == "g2") v += shift[p[1]]
      printf ".ic v(%s)=%.6f\n", $1, v }' taps0.dat "taps$draw.dat" "$state" > "q_$name.ic" \
    && [ "$(wc -l < "q_$name.ic")" = "$(echo $state_nodes | wc -w)" ] \
    || { say "$name: no state from $state and the trip points of draws 0 and $draw"; return 1; }
  sed -e "$(deck_expr "$@")" quad.sp > "q_$name.sp"
  grep -q "^tran $step " "q_$name.sp" && grep -q '^@START@$' "q_$name.sp" \
    || { say "no tran or start line to set in quad.sp"; return 1; }
  { cat "q_$name.ic"; [ -z "$nodeset" ] || cat "$nodeset"; } > "q_$name.start"
  sed -i -e "/^@START@$/r q_$name.start" -e '/^@START@$/d' "q_$name.sp"
  local ok=0
  spice "q_$name.sp" "q_$name.log" 2> "q_$name.err" && ok=1
  if [ $ok = 0 ] && [ -n "$nodeset" ] && grep -q 'operating point could not be simulated' "q_$name.log"; then
    say "$name: no operating point from the nodeset; rerun without it"
    sed -i '/^\.nodeset /d' "q_$name.sp"
    touch "$name.stepped"
    spice "q_$name.sp" "q_$name.log" 2> "q_$name.err" && ok=1
  fi
  if [ $ok = 0 ]; then
    if [ "$step" != 1p ] && grep -q 'Timestep too small' "q_$name.log"; then
      fine_rerun "$name" || return 1
    else
      cat "q_$name.err" >&2; return 1
    fi
  fi
  "$bin/quad" run "q_$name.dat" "$settle" "$vdd" > "$name.out" || { say "no figures from run $name"; return 1; }
  rm -f "q_$name.dat"
  say "$name (band $code, vc $vc V, draw $draw): $(awk '$1 == "f_hz" {printf "%.4f GHz", $3 * 1e-9}' "$name.out")"
}

# a run's operating point as .nodeset lines, the held and source-driven nodes left out
nodeset_of() {  # nodeset_of LOG STATE
  awk 'FNR == 1 { f++ } f == 1 { held[$1] = 1; next }
    /^Initial Transient Solution/ { on = 1; next } on && /^No\. of Data Rows/ { exit }
    on && NF == 2 && $1 !~ /#branch$/ && $1 !~ /^(vdd|vddt|vc|vf|s?b[0-4])$/ && !($1 in held) && $2 + 0 == $2 {
      printf ".nodeset v(%s)=%s\n", $1, $2 }' "$2" "$1"
}
export -f slot run_slot_count say spice cells suffix cold_start deck_expr fine_rerun one source_table tap_trips warm
export tag bin step save_state taps state_nodes state_vectors

# parallel runs, one a line of stdin
batch() { xargs -P "$jobs" -L 1 bash -c '"$@"' job; }

# settle 1.2 ns, then five periods
tstop() { awk -v f="$1" 'BEGIN { printf "%.4e", 1.2e-9 + 5 / f }'; }

# band and vc for each target, within tol, from the nominal source table (src0.dat)
# Sets chosen[i] to "code vc" and leaves every run's "name code vc" in runs.dat and its
# "code vc f" in points.dat.
search() {  # search TARGET_HZ...
  local targets=("$@") round todo i verdict name code vc
  say "ring frequency at bands 2, 15, 29, vc 0.35 V"
  printf 'one probe%s %s 0.35 3.0e-9 0\n' 2 2 15 15 29 29 | batch
  for code in 2 15 29; do echo "probe$code $code 0.35"; done > runs.dat
  declare -gA chosen=()

  # secant rounds, runs shared
  for round in 1 2 3 4 5; do
    while read -r name code vc; do echo "$code $vc $(awk '$1 == "f_hz" {print $3}' "$name.out")"; done < runs.dat > points.dat
    todo=
    for i in "${!targets[@]}"; do
      [ -z "${chosen[$i]:-}" ] || continue
      read -r verdict code vc <<< "$("$bin/quad" pick src0.dat points.dat "${targets[$i]}" "$tol" "$vcmin" "$vcmax")"
      [ -n "$verdict" ] || { say "no pick for ${targets[$i]} Hz"; return 1; }
      if [ "$verdict" = done ]; then chosen[$i]="$code $vc"; continue; fi
      todo="${todo}one s${i}_$round $code $vc $(tstop "${targets[$i]}") 0\n"
    done
    [ -n "$todo" ] || break
    say "search round $round"
    printf "$todo" | batch
    printf "$todo" | awk '{ print $2, $3, $4 }' >> runs.dat
  done
  for i in "${!targets[@]}"; do
    [ -n "${chosen[$i]:-}" ] || { say "no band and vc within $tol of ${targets[$i]} Hz after five rounds"; return 1; }
  done
}

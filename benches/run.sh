#!/bin/bash
# The one script for the command benches of signoff/dolmen.toml: bash benches/run.sh BENCH.
# signoff runs it from the project's root with SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and the
# corner's SIGNOFF_* set; it prints "name = number" lines and exits non-zero when a run fails.
# Shell only glues: decks are in benches/, figures come from C++ in meas/ (build/bin/).
set -euo pipefail
bench=$1
root=$(pwd)
bin=$root/build/bin
dir=${SIGNOFF_DIR:?run by signoff, or set SIGNOFF_DIR}
# Each bench runs in work/ under signoff's folder: header.spice is signoff's header; cells.spice is
# signoff's netlist of the bench's cells followed by the kit's cell library in ngspice's terms
# (build/kit, made by the Makefile as signoff makes its own), since the benches' stimulus and loads
# use kit cells that no leaf names. ngspice keeps a subcircuit's first definition.
kit=$root/build/kit/asap7sc7p5t_R.sp
[ -f "$kit" ] || { echo "run.sh: $kit is missing (make tools)" >&2; exit 1; }
mkdir -p "$dir/work"
cp "$SIGNOFF_HEADER" "$dir/work/header.spice"
cat "$SIGNOFF_NETLIST" "$kit" > "$dir/work/cells.spice"
cd "$dir/work"
dir=$dir/work
vdd=$SIGNOFF_VDD

# ngspice in batch mode; a run that aborts can exit 0, so its log is read for errors too.
spice() {  # spice DECK LOG
  stdbuf -oL ngspice -b "$1" > "$2" 2>&1 || { echo "ngspice failed on $1; see $dir/$2" >&2; tail -5 "$2" >&2; exit 1; }
  if grep -Eq '^(Error|ERROR)|Timestep too small|simulation\(s\) aborted|failed!' "$2"; then
    echo "ngspice reported an error on $1; see $dir/$2" >&2
    grep -E '^(Error|ERROR)|Timestep too small|aborted|failed!' "$2" | head -3 >&2; exit 1
  fi
}

case "$bench" in
  osc)
    bash "$root/benches/osc/run.sh" "$dir"
    ;;
  block)
    # A block bench deck of benches/blocks/, run as by hand (benches/block.sh) but on signoff's
    # header and netlist; its decks call build/bin tools three folders up, as from build/bench/B/C.
    name=$2
    ln -sfn "$bin" bin
    mkdir -p b/"$name"/run && mv header.spice cells.spice b/"$name"/run/
    cd b/"$name"/run
    cp "$root/benches/blocks/$name.sp" deck.sp
    spice deck.sp run.log
    grep -E '^[A-Za-z_][A-Za-z0-9_]* *= *[-+0-9.eE]+' run.log | sed -E 's/^([A-Za-z0-9_]+) *= *([-+0-9.eE]+).*/\1 = \2/'
    ;;
  loop)
    # 1. The oscillator's tuning table at this corner (the osc bench's decks, run in a folder of
    #    this call), and from it the band code and coarse voltage for 16 x 250 MHz.
    mkdir -p osc && cp header.spice cells.spice osc/
    bash "$root/benches/osc/run.sh" "$dir/osc" > osc.out
    preset=$("$bin/loopprep" band osc/tune.dat 4.0)   # GHz, as the osc bench writes f
    read -r b0 b1 b2 b3 b4 vc0 <<< "$preset"
    echo "loop preset: band bits (LSB first) $b0 $b1 $b2 $b3 $b4, vc $vc0 V" >&2
    # 2. The slow nodes' operating points at this corner (bias, the fine filter's dividers).
    sed "s/@VC0@/$vc0/g" "$root/benches/loop/prep.sp" > prep.sp
    spice prep.sp prep.log
    [ -s ic.spice ] || { echo "run.sh: prep.sp wrote no ic.spice" >&2; exit 1; }
    # 3. A run with the pumps held off finds where the divider's edges fall, so that the reference
    #    can be placed a kick ahead of them; the closed run repeats it with the pumps enabled half a
    #    reference period before the kicked edge pair.
    cp "$root/circuits/dolmen_top.sp" .
    fill() {  # fill OUT TSTOP TEN TREF0 TPWR0
      sed -e "s/@B0@/$b0/; s/@B1@/$b1/; s/@B2@/$b2/; s/@B3@/$b3/; s/@B4@/$b4/" \
          -e "s/@TDR@/1n/g; s/@TSTOP@/$2/g; s/@TEN@/$3/g; s/@TREF0@/$4/; s/@TPWR0@/$5/; s/@VDD@/$vdd/" \
          "$root/benches/loop/loop.sp" > "$1"
    }
    fill start.sp 25n 1 0 20n
    spice start.sp start.log
    mv loop.dat start.dat
    start=$("$bin/loopprep" kick start.dat "$vdd" 20e-9 180e-12 4e-9)
    read -r tref0 ten <<< "$start"
    fill loop_run.sp 130n "$ten" "$tref0" 90n
    spice loop_run.sp loop.log
    sed -n 's/^power_mw *= *\([-+0-9.eE]*\).*/loop_power_mw = \1/p' loop.log
    # 4. Figures from the PFD inputs and the controls, from the closing of the loop on.
    "$bin/loopmeas" loop.dat "$vdd" "$ten" lock.dat
    ;;
  *)
    echo "run.sh: unknown bench $bench" >&2; exit 2 ;;
esac

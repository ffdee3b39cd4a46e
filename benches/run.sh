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
. "$root/benches/lib.sh"

# ngspice in batch mode; a run that aborts can exit 0, so its log is read for errors too.
# Every run waits for a slot (lib.sh); a block bench's one short run waits at most two minutes.
[ "$bench" != block ] || export SLOT_SHORT=1
case "$bench" in loop|supply) export SLOT_POLL=0.2 ;; esac
spice() {  # spice DECK LOG
  slot stdbuf -oL ngspice -b "$1" > "$2" 2>&1 || { echo "ngspice failed on $1; see $dir/$2" >&2; tail -5 "$2" >&2; exit 1; }
  if grep -Eq '^(Error|ERROR)|Timestep too small|simulation\(s\) aborted|failed!|IC on non-existent node' "$2"; then
    echo "ngspice reported an error on $1; see $dir/$2" >&2
    grep -E '^(Error|ERROR)|Timestep too small|aborted|failed!|IC on non-existent' "$2" | head -3 >&2; exit 1
  fi
}

# The loop's whole transistor deck, shared by the loop and supply benches: the band and vc for
# 4.0 GHz, every slow node's operating point and start drift, and three runs of the oscillator
# alone with the loop's loads (P_LENGTH each) fitted for f, kc, kf and the divider's delay; with
# FLAT_LENGTH, a fourth run like the first and longer for the flatness. The supply bench reads
# nothing away from vf0, so it runs no third run and gets no kf. With EDGES, the band
# search covers 3.6 and 4.4 GHz too, so that lock/lp_tune.dat holds the band steps there.
say() { echo "$bench [$SIGNOFF_CORNER]: $*" >&2; }
calc() { awk "BEGIN { printf \"%.9g\", $1 }"; }
deck_prep() {  # deck_prep P_LENGTH [FLAT_LENGTH [EDGES]]
  stop_runs_on_exit
  ftarget=4.0e9   # 16 x 250 MHz
  tref=4e-9
  tmax=2p

  # band and coarse voltage by a short search
  say "band and vc for 4.0 GHz"
  mkdir -p lock && cp header.spice cells.spice lock/
  local targets=$ftarget pick=1
  [ -z "${3:-}" ] || { targets="3.6e9 $ftarget 4.4e9"; pick=2; }
  point=$(bash "$root/benches/osc/lockpoint.sh" "$dir/lock" 3 "$tmax" $targets) || { echo "run.sh: no band and vc for 4.0 GHz" >&2; exit 1; }
  read -r b0 b1 b2 b3 b4 vc0 <<< "$(sed -n "${pick}p" <<< "$point")"
  say "band bits (LSB first) $b0 $b1 $b2 $b3 $b4, vc $vc0 V"

  # slow nodes' operating points
  say "presets: operating points"
  sed -e "s/@VC0@/$vc0/g; s/@VR0@/0.4/; s/@B0@/$b0/; s/@B1@/$b1/; s/@B2@/$b2/; s/@B3@/$b3/; s/@B4@/$b4/" \
      "$root/benches/loop/prep.sp" > prep.sp
  spice prep.sp prep.log
  "$bin/loopprep" pre prep_all.txt > pre.dat
  grep -E '^prep_[a-z_]+ = ' prep.log
  vf0=$(awk '$1 == "xtop.vf" {print $2}' pre.dat)
  cp "$root/circuits/dolmen_top.sp" .
  saves=$("$bin/loopprep" saves pre.dat)

  # fill OUT.sp: TSTOP TEN TDR TREF0 SAVE [BEHAV] [EXTRA]
  fill() {
    local out=$1 tstop=$2 ten=$3 tdr=$4 tref0=$5 save=$6 behav=${7:-} extra=${8:-}
    sed -e "s/@B0@/$b0/; s/@B1@/$b1/; s/@B2@/$b2/; s/@B3@/$b3/; s/@B4@/$b4/" \
        -e "s/@TSTOP@/$tstop/g; s/@TEN@/$ten/g; s/@TDR@/$tdr/g; s/@TREF0@/$tref0/; s/@TPWR0@/0/" \
        -e "s/@TMAX@/$tmax/; s/@VDD@/$vdd/g; s/@OUT@/$out.dat/; s|@SAVE@|$save|" \
        -e "s|@BEHAV@|$behav|; s|@EXTRA@|$extra|" "$root/benches/loop/loop.sp" > "$out.sp"
    sed -i "s/^\.include ic.spice/.include $out.ic/" "$out.sp"
    [ -z "$behav" ] || sed -i "s/^\.include dolmen_top.sp/.include dolmen_top_behav.sp/" "$out.sp"
  }

  # the slow nodes' drift over the start, the whole deck idle
  say "start: drift of the slow nodes"
  "$bin/loopprep" ic pre.dat > start.ic
  fill start 1.5n 1 1 1n "$saves"
  sed -i -e "s|^wrdata start.dat .*|&\nwrdata dref.dat v(refsrc) v(refb)|" -e "s|^\.save .*|& v(refsrc) v(refb)|" start.sp
  spice start.sp start.log
  dref=$("$bin/loopprep" delay dref.dat "$vdd")

  # the oscillator alone with the loop's loads (pumps off): f, kc, kf, flatness, divider delay
  vc2=$(calc "$vc0 + 0.015"); vf3=$(calc "$vf0 + 0.05")
  local vfrun=1 p3fit=()
  [ "$bench" != supply ] || vfrun=
  osave="v(xtop.xosc.clk45) v(fdiv) v(refb) v(xtop.nb) v(xtop.vc) v(xtop.vf)"
  "$bin/loopprep" ic pre.dat start.dat > p1.ic
  "$bin/loopprep" ic pre.dat start.dat "xtop.vc=$vc2" "xtop.xcore.dumpc=$vc2" > p2.ic
  # releases a third of a ring cycle apart: one lies well between two clk45 edges
  fill p1 "$1" 1 2.50n 1n "$osave"
  fill p2 "$1" 1 2.58n 1n "$osave"
  if [ -n "$vfrun" ]; then
    say "oscillator alone: three runs (vc $vc0, vc $vc2, vf $vf3)"
    "$bin/loopprep" ic pre.dat start.dat "xtop.vf=$vf3" "xtop.xcore.pf=$vf3" "xtop.xcore.dumpf=$vf3" > p3.ic
    fill p3 "$1" 1 2.66n 1n "$osave" "" "vfx vfxs 0 $vf3\nrfx vfxs xtop.vf 10"
    p3fit=(p3.dat "$vc0" "$vf3" 2.66e-9)
  else
    say "oscillator alone: two runs (vc $vc0, vc $vc2)"
  fi
  # With FLAT_LENGTH, P1 runs on to it for the flatness (p4.dat, read later) and writes its first
  # P_LENGTH as p1.dat on the way: the same steps as a run that ends there, bar the last point.
  if [ -n "${2:-}" ]; then
    cp p1.ic p4.ic
    fill p4 "$2" 1 2.50n 1n "$osave"
    sed -i "s/^run\$/stop when time > $1\nrun\nwrdata p1.dat $osave\nshell touch p1.done\ndelete all\nresume/" p4.sp
    grep -q '^shell touch p1.done$' p4.sp || { echo "run.sh: no run line to split in p4.sp" >&2; exit 1; }
    rm -f p1.done
    spice p4.sp p4.log & pid4=$!
  else
    spice p1.sp p1.log & pid1=$!
  fi
  spice p2.sp p2.log & pid2=$!
  pid3=
  [ -z "$vfrun" ] || { spice p3.sp p3.log & pid3=$!; }
  if [ -n "${2:-}" ]; then
    local plen
    plen=$(sed 's/n$/e-9/' <<< "$1")
    until [ -e p1.done ]; do
      kill -0 $pid4 2> /dev/null || { wait $pid4 || true; echo "run.sh: the oscillator run p4 ended before $1" >&2; exit 1; }
      sleep 1
    done
    if grep -Eq '^(Error|ERROR)|Timestep too small|simulation\(s\) aborted|failed!|IC on non-existent node' p4.log; then
      echo "run.sh: p4 reported an error before $1; see $dir/p4.log" >&2; exit 1
    fi
    awk -v t="$plen" '$1 <= t * (1 + 1e-9) { print; last = $1 } END { exit !(last >= t * (1 - 1e-9)) }' p1.dat > p1.cut \
      || { echo "run.sh: p4's data end before $1" >&2; exit 1; }
    mv p1.cut p1.dat
    wait $pid2 && { [ -z "$pid3" ] || wait $pid3; } || { echo "run.sh: an oscillator run failed" >&2; exit 1; }
  else
    wait $pid1 && wait $pid2 && { [ -z "$pid3" ] || wait $pid3; } || { echo "run.sh: an oscillator run failed" >&2; exit 1; }
  fi
  "$bin/loopprep" fit "$vdd" "$ftarget" p1.dat "$vc0" "$vf0" 2.5e-9 p2.dat "$vc2" "$vf0" 2.58e-9 \
      "${p3fit[@]}" > fit.out
  sed 's/^/osc_/' fit.out
  get() { awk -v k="$1" '$1 == k {print $3}' fit.out; }
  f1=$(get f_hz); kc=$(get kc_hz_per_v); kf=$(get kf_hz_per_v); vcl=$(get vc_lock); ddiv=$(get div_delay_s)
}

case "$bench" in
  osc)
    bash "$root/benches/osc/run.sh" "$dir" 1 rows
    ;;
  block)
    # A block bench deck of benches/blocks/, run as by hand (benches/block.sh) but on signoff's
    # header and netlist; its decks call build/bin tools three folders up, as from build/bench/B/C.
    name=$2
    ln -sfn "$bin" bin
    mkdir -p b/"$name"/run && mv header.spice cells.spice b/"$name"/run/
    cd b/"$name"/run
    cp "$root/benches/blocks/$name.sp" deck.sp
    # keep only the cells the deck calls
    used=$(awk '/^\+/ && x { bad = 1 } { x = /^[xX]/ }
      x { for (i = NF; i > 1; i--) if ($i !~ /=/) { print $i; break } } END { exit bad }' deck.sp | sort -u) \
      || { echo "run.sh: $name.sp continues an instance line; cells cannot be picked" >&2; exit 1; }
    "$bin/cell_subset" $used < cells.spice > cells_used.spice 2> cells_used.log || { cat cells_used.log >&2; exit 1; }
    mv cells_used.spice cells.spice
    spice deck.sp run.log
    grep -E '^[A-Za-z_][A-Za-z0-9_]* *= *[-+0-9.eE]+' run.log | sed -E 's/^([A-Za-z0-9_]+) *= *([-+0-9.eE]+).*/\1 = \2/'
    ;;
  loop)
    deck_prep 8n 14n edges

    # the whole-transistor settle (make loop-full; outside CI): a 180 ps kick, 50 cycles
    if [ "${2:-}" = full ]; then
      say "whole transistor deck: vc $vcl, 180 ps kick, 50 cycles"
      place=$("$bin/loopprep" place "$vdd" 2.5e-9 "$tref" 180e-12 "$dref" "$ddiv" \
          p1.dat "$vc0" "$vf0" p2.dat "$vc2" "$vf0" p3.dat "$vc0" "$vf3" "$vcl" "$vf0") \
        || { echo "run.sh: no placement of the reference and the release" >&2; exit 1; }
      read -r tref0 ten tdr <<< "$place"
      "$bin/loopprep" ic pre.dat start.dat "xtop.vc=$vcl" "xtop.xcore.dumpc=$vcl" > full.ic
      fill full "$(calc "$tdr + 4.5e-9 + 50 * $tref")" "$ten" "$tdr" "$tref0" "v(refb) v(fdiv) v(xtop.vf) v(xtop.vc) v(phase_ok)"
      spice full.sp full.log
      "$bin/loopmeas" full.dat "$vdd" "$ten" lock_full.dat
      exit 0
    fi

    # settling runs: behavioural oscillator and divider fitted above, everything else on
    # transistors; a kick of ~165 ps, and a frequency step as large as the search can leave
    kick=128e-12   # lands about 165 ps at the PFD inputs (200 ps aimed gave 234 ps at tt, 238 at ss)
    tcl=$(calc "6e-9 + $dref + $kick + $tref * 0.05 / 6.283185307")
    tcf=$(calc "6e-9 + $dref + $tref * 0.05 / 6.283185307")
    dfs=$(calc "$("$bin/loopprep" searcherr lock/lp_tune.dat "$vf0" 64) * 1e9")   # 64: the logic's count window
    vcf=$(calc "$vcl - $dfs / $kc")
    say "settling runs: vc $vcl with a ~165 ps kick; vc $vcf ($dfs Hz slow)"
    sed '/^xosc /s/ dolmen_osc$/ dolmen_osc_behav/' dolmen_top.sp > dolmen_top_behav.sp
    grep -q '^xosc .* dolmen_osc_behav$' dolmen_top_behav.sp || { echo "run.sh: no xosc line to swap" >&2; exit 1; }
    behav=".include $root/benches/behav/dolmen_osc.sp\n.param osc_f0=$f1 osc_vc0=$vc0 osc_vf0=$vf0 osc_kc=$kc osc_kf=$kf"
    lsave="v(refb) v(fdiv) v(xtop.vf) v(xtop.vc) v(phase_ok)"
    # No ring edges here, so 4 ps steps; at 5 and 10 ps a kit buffer stopped the run (tt). At ff
    # 4 ps stopped at the pumps' first pulse and 3 ps the frequency step at 119 ns, so there the
    # kick starts at 3 ps and the frequency step at 2 ps. A run that stops is repeated at each
    # finer step of 2 and 1 ps.
    settle_run() {  # settle_run NAME TSTOP TCLOSE VC FIRST_STEP
      "$bin/loopprep" ic pre.dat start.dat --drop xtop.xosc "xtop.vc=$4" "xtop.xcore.dumpc=$4" > "$1.ic"
      local keep=$tmax step
      for step in $(printf '%s\n' "$5" 2p 1p | awk '!seen[$0]++'); do
        tmax=$step
        fill "$1" "$2" "$3" "$3" 2n "$lsave" "$behav"
        if ( spice "$1.sp" "$1.log" ) 2> "$1.err"; then tmax=$keep; return 0; fi
        echo "loop [$SIGNOFF_CORNER]: $1: stopped at $step steps, at $(grep -m1 -o 'time = [-+0-9.e]*' "$1.log" || echo 'an unread time')" >> "$1.stops"
      done
      tmax=$keep
      cat "$1.err" >&2
      return 1
    }

    # ten cycles of the whole transistor deck from lock: run beside the settling run, from the
    # fit's lock point; the settling run's settled point must confirm it (below)
    tr_run() {  # tr_run VC
      place=$("$bin/loopprep" place "$vdd" 2.5e-9 "$tref" 30e-12 "$dref" "$ddiv" \
          p1.dat "$vc0" "$vf0" p2.dat "$vc2" "$vf0" p3.dat "$vc0" "$vf3" "$1" "$vf0") \
        || { echo "run.sh: no placement of the reference and the release" >&2; exit 1; }
      read -r tref0 ten tdr <<< "$place"
      "$bin/loopprep" ic pre.dat start.dat "xtop.vc=$1" "xtop.xcore.dumpc=$1" > tr.ic
      fill tr "$(calc "$tdr + 4.5e-9 + 10.1 * $tref")" "$ten" "$tdr" "$tref0" "$lsave"
      spice tr.sp tr.log & pidt=$!
    }
    say "whole transistor deck: vc $vcl (the fit's lock point), 30 ps error, ten cycles"
    tr_run "$vcl"

    # in parallel: the model's parameters at this corner and the frequency step
    say "model parameters; frequency step"
    mkdir -p params && cp header.spice cells.spice params/
    bash "$root/benches/model/params.sh" "$dir/params" none & pidp=$!
    ffirst=4p; [ "$SIGNOFF_CORNER" = ff ] && ffirst=2p
    settle_run settlef 166n "$tcf" "$vcf" $ffirst & pidf=$!   # 40 reference cycles

    TIMEFORMAT=%U
    # 32 reference cycles; 48 at ss, where the fine path's bandwidth is lowest
    tsettle=136n; [ "$SIGNOFF_CORNER" = ss ] && tsettle=202n
    kfirst=4p; [ "$SIGNOFF_CORNER" = ff ] && kfirst=3p
    { time settle_run settle "$tsettle" "$tcl" "$vcl" $kfirst; } 2> settle.cpu
    [ ! -f settle.stops ] || cat settle.stops >&2
    "$bin/loopmeas" settle.dat "$vdd" "$tcl" lock.dat > settle.out
    cat settle.out
    vfs=$(awk '$1 == "vf_final" {print $3}' settle.out); vcs=$(awk '$1 == "vc_final" {print $3}' settle.out)

    # With the pumps idle until the close, the fine node relaxes to its own level vf0 within ns, so
    # the settled frequency is carried by vc alone: vc moves by kf/kc of vf's offset from vf0.
    # The whole deck's start is run again from the settled point if the two lie over 1 MHz apart
    # (10 ps over its ten cycles, were the loop idle).
    vct=$(calc "$vcs + $kf / $kc * ($vfs - $vf0)")
    dstart=$(calc "$kc * ($vcl - $vct) / 1e6")
    echo "tr_start_mhz = $dstart"
    if awk -v d="$dstart" 'BEGIN { exit !(d > 1 || d < -1) }'; then
      say "whole transistor deck: the fit's lock point lies $dstart MHz from the settled one; run again from vc $vct"
      kill_tree "$pidt"; wait "$pidt" 2> /dev/null || true
      tr_run "$vct"
      echo "tr_rerun = 1"
    else
      echo "tr_rerun = 0"
    fi
    wait $pidf || { echo "run.sh: the frequency-step settling run failed" >&2; exit 1; }
    [ ! -f settlef.stops ] || cat settlef.stops >&2
    "$bin/loopmeas" settlef.dat "$vdd" "$tcf" lockf.dat > settlef.out
    sed 's/^/freq_/' settlef.out

    # the model on the same kick and frequency step, its oscillator the fitted one
    wait $pidp || { echo "run.sh: the model's parameters failed" >&2; exit 1; }
    say "model: the kick and the frequency step"
    "$bin/loopprep" oscfit params/params.txt "$f1" "$vc0" "$vf0" "$kc" "$kf" "$vdd" > model.txt
    band=$((b0 + 2 * b1 + 4 * b2 + 8 * b3 + 16 * b4))
    k0=$(awk '$1 == "kick_ps" {k = $3} $1 == "kick_sign" {s = $3} END {print k * s}' settle.out)
    k1=$(awk '$1 == "kick_ps" {k = $3} $1 == "kick_sign" {s = $3} END {print k * s}' settlef.out)
    ncyc=$(awk '$1 == "pairs" {print $3}' settle.out); ncycf=$(awk '$1 == "pairs" {print $3}' settlef.out)
    "$bin/dolmen_model" step model.txt --fref 250e6 --band "$band" --vc "$vcl" --vf "$vf0" \
        --kick-ps "$k0" --cycles "$ncyc" --out model_kick.dat > model_kick.out
    # the model's CPU time on the same kick, over 100 runs (one is under the timer's millisecond)
    { time for run in $(seq 100); do "$bin/dolmen_model" step model.txt --fref 250e6 --band "$band" \
        --vc "$vcl" --vf "$vf0" --kick-ps "$k0" --cycles "$ncyc" --out model_kick_t.dat > /dev/null 2>&1; done; } 2> model_kick.cpu
    "$bin/dolmen_model" step model.txt --fref 250e6 --band "$band" --vc "$vcf" --vf "$vf0" \
        --kick-ps "$k1" --cycles "$ncycf" --out model_freq.dat > model_freq.out
    "$bin/loopagree" lock.dat model_kick.dat | sed -n 's/^agree_pct/agree_phase_pct/p'
    "$bin/loopagree" lockf.dat model_freq.dat | sed -n 's/^agree_pct/agree_freq_pct/p'
    echo "freq_step_mhz = $(calc "$dfs / 1e6")"
    echo "cpu_ratio = $(calc "$(tail -1 settle.cpu) / ($(tail -1 model_kick.cpu) / 100)")"

    wait $pid4 || { echo "run.sh: the oscillator's flatness run failed" >&2; exit 1; }
    "$bin/loopprep" flat p4.dat "$vdd" | sed 's/^/osc_/'

    wait $pidt || { echo "run.sh: the whole transistor deck failed" >&2; exit 1; }
    sed -n 's/^power_mw *= *\([-+0-9.eE]*\).*/power_mw = \1/p' tr.log
    "$bin/loopprep" tr tr.dat "$vdd" "$ten" "$tref" lock_tr.dat
    ;;
  supply)
    deck_prep 8n

    # the tone: 100 MHz over 20 ns for the rows; with "tone NS" (make loop-tone, outside CI)
    # 10 MHz over NS, and below 100 ns a stub that only runs the deck
    ftone=100e6; span=20e-9; stub=
    if [ "${2:-}" = tone ]; then
      ftone=10e6; span=$(calc "${3:?usage: run.sh supply tone NS} * 1e-9")
      awk -v s="$span" 'BEGIN { exit !(s < 100e-9) }' && stub=1
    fi

    # the whole transistor deck in lock from the fit's lock point, the reference placed on the
    # divider's first edge, with a 10 mV pp tone on vdd from the start
    say "whole transistor deck in lock: vc $vcl, 10 mV pp at $ftone Hz on vdd, band bits buffered on it, $span s"
    place=$("$bin/loopprep" place "$vdd" 2.5e-9 "$tref" 0 "$dref" "$ddiv" \
        p1.dat "$vc0" "$vf0" p2.dat "$vc2" "$vf0" "$vcl" "$vf0") \
      || { echo "run.sh: no placement of the reference and the release" >&2; exit 1; }
    read -r tref0 ten tdr <<< "$place"
    tcmp=$(calc "$ten - 30e-12 + $tref")   # the first compared reference edge
    tend=$(calc "$tcmp + $span")           # whole tone periods and reference cycles
    "$bin/loopprep" ic pre.dat start.dat "xtop.vc=$vcl" "xtop.xcore.dumpc=$vcl" > supply.ic
    # 1.25 ps: 200 steps a cycle at 4 GHz, for a jitter figure
    tmax=1.25p
    fill supply "$(calc "$tend + 0.3e-9")" "$ten" "$tdr" "$tref0" "v(refb) v(fdiv) v(xtop.vf) v(xtop.vc) v(clk0)"
    # band bits through kit buffers on the tone's vdd, as the logic drives them
    sed -i -e "s/^vsup vdd 0 {vdd}\$/vsup vdd 0 sin({vdd} 5m $ftone)/" \
        -e 's/^rb\([0-4]\) b\([0-4]\)s band\([0-4]\) 1k$/xbb\1 0 vdd b\2s band\3 BUFx2_ASAP7_75t_R/' \
        -e "s/^meas tran i_vdd avg i(vsup) .*/meas tran i_vdd avg i(vsup) from=$tcmp to=$tend/" \
        -e 's/^wrdata supply.dat .*/&\nwrdata clk0.dat v(clk0)/' supply.sp
    grep -q "^vsup vdd 0 sin({vdd} 5m $ftone)" supply.sp && [ "$(grep -c '^xbb[0-4] 0 vdd b[0-4]s band[0-4] BUFx2_ASAP7_75t_R$' supply.sp)" = 5 ] \
      && grep -q "from=$tcmp to=$tend" supply.sp && grep -q '^wrdata clk0.dat' supply.sp \
      || { echo "run.sh: no supply line, band bit buffers, power measure or clk0 file to set in supply.sp" >&2; exit 1; }
    spice supply.sp supply.log
    if [ -n "$stub" ]; then
      say "stub: the deck ran to $tend s; no jitter figure"
      echo "tone_stub_ns = $(calc "$tend * 1e9")"
      exit 0
    fi
    sed -n 's/^power_mw *= *\([-+0-9.eE]*\).*/power_mw = \1/p' supply.log
    "$bin/supply" clk0.dat "$vdd" "$tcmp" "$span" "$ftone" 250e6
    # in lock: a divider edge in every reference cycle, the phase error within 100 ps
    ncyc=$(awk -v s="$span" -v t="$tref" 'BEGIN { printf "%d", s / t + 0.5 }')
    "$bin/loopprep" tr supply.dat "$vdd" "$ten" "$tref" lock_supply.dat "$ncyc" | sed -n 's/^tr_\(edges\|err_first_ps\|err_last_ps\) /lock_\1 /p' > lock.out
    cat lock.out
    awk -v n="$ncyc" '$1 == "lock_edges" { e = $3 } $1 == "lock_err_last_ps" { x = $3 } END { exit !(e == n && x < 100 && x > -100) }' lock.out \
      || { echo "run.sh: the deck did not hold lock over the $ncyc cycles" >&2; exit 1; }
    ;;
  model)
    bash "$root/benches/model/run.sh" "$dir"
    ;;
  pumpmm)
    bash "$root/benches/pumpmm/run.sh" "$dir"
    ;;
  quad)
    bash "$root/benches/quad/run.sh" "$dir"
    ;;
  *)
    echo "run.sh: unknown bench $bench" >&2; exit 2 ;;
esac
print_cpu "$dir/cpu.times"

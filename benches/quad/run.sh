#!/bin/bash
# Quadrature bench
# Usage: benches/quad/run.sh RUN_DIR
# RUN_DIR holds header.spice and cells.spice. QUAD_JOBS sets the ngspice runs at once (4).
# QUAD_SETTLE and QUAD_PERIODS set where the warm runs' figures are read (0.3 ns, 4.2 periods).
set -euo pipefail
run=${1:?usage: benches/quad/run.sh RUN_DIR}
jobs=${QUAD_JOBS:-4}
seeds=30
sigma=15
labels=(3g6 4g0 4g4)
targets=(3.6e9 4.0e9 4.4e9)
tag=quad
save_state=1
. "$(dirname "$0")/lib.sh"
# warm runs: figures from SETTLE on, over PERIODS
export settle=${QUAD_SETTLE:-0.3e-9}
periods=${QUAD_PERIODS:-4.2}
warm_stop() { awk -v s="$settle" -v n="$periods" -v f="$1" 'BEGIN { printf "%.4e", s + n / f }'; }

prepare "$run" "$bin/quad" "$bin/mismatch"
wire=$(sed -n 's/^\.param wire *= *\([0-9.eE+-]*\).*/\1/p' header.spice | head -1)
[ -n "$wire" ] || { say "no wire in header.spice"; exit 1; }
say "vdd $vdd V, wire $wire, $jobs runs at once"

# source current by band, vr at 0.4 V
say "source current: 32 bands, vc $vcmin to $vcmax V"
source_table 0

# band and vc by a secant search over the ring's f(I)
search "${targets[@]}"

# nominal figures, from the chosen run's own last point
tap_trips 0
declare -A state=()
for i in 0 1 2; do
  read -r code vc <<< "${chosen[$i]}"
  name=$(awk -v c="$code" -v v="$vc" '$2 == c && $3 + 0 == v + 0 { n = $1 } END { print n }' runs.dat)
  [ -n "$name" ] || { say "no run at band $code, vc $vc"; exit 1; }
  state[$i]=$name.state
  echo "band_${labels[$i]} = $code"
  echo "vc_${labels[$i]} = $vc"
done
for i in 0 1 2; do
  echo "warm nom_${labels[$i]} ${chosen[$i]} $(warm_stop "${targets[$i]}") 0 ${state[$i]}"
done | batch
for i in 0 1 2; do
  nodeset_of "q_nom_${labels[$i]}.log" "${state[$i]}" > "nom_${labels[$i]}.nodeset"
  [ -s "nom_${labels[$i]}.nodeset" ] || { say "no operating point in q_nom_${labels[$i]}.log"; exit 1; }
done

# offset copies, one set a seed
say "threshold offsets: $seeds seeds, $sigma mV at one fin"
for seed in $(seq 1 $seeds); do
  "$bin/mismatch" "$seed" "$sigma" bias vco_src vco_ring tapbuf:8 < cells.spice 2> /dev/null \
    | sed -n '/^\* offset copies/,$p' > "mm_$seed.spice"
  grep -q '^\.subckt tapbuf_m7 ' "mm_$seed.spice" || { say "no offset copies for seed $seed"; exit 1; }
done

# retune each seed to the nominal current, as the loop would
say "source current and tap trip points of every seed"
for seed in $(seq 1 $seeds); do echo "source_table $seed"; echo "tap_trips $seed"; done | batch
for seed in $(seq 1 $seeds); do
  for i in 0 1 2; do
    read -r code vc <<< "${chosen[$i]}"
    point=$("$bin/quad" match src0.dat "src$seed.dat" "$code" "$vc" "$vcmin" "$vcmax") \
      || { say "seed $seed: its source reaches no band and vc for ${targets[$i]} Hz"; exit 1; }
    echo "warm mm_${labels[$i]}_$seed $point $(warm_stop "${targets[$i]}") $seed ${state[$i]} nom_${labels[$i]}.nodeset"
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
echo "runs_op_stepped = $(ls | grep -c '\.stepped$' || true)"

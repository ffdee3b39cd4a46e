#!/bin/bash
# Pump mismatch bench
# Usage: SIGNOFF_VDD=v benches/pumpmm/run.sh RUN_DIR
# RUN_DIR holds header.spice and cells.spice. Over 30 fixed seeds of threshold offset on the
# pumps and the PFD, the worst static phase offset: the coarse pump's up/dn mismatch with the
# seed's own up and dn pulse widths at zero skew.
set -euo pipefail
dir=$(cd "${1:?usage: run.sh RUN_DIR}" && pwd)
vdd=${SIGNOFF_VDD:?run by signoff, or set SIGNOFF_VDD}
root=$(cd "$(dirname "$0")/../.." && pwd)
bin=$root/build/bin
for tool in cell_subset mismatch pumpmm; do
  [ -x "$bin/$tool" ] || { echo "pumpmm: $bin/$tool is missing (make tools)" >&2; exit 1; }
done
for f in header.spice cells.spice; do
  [ -s "$dir/$f" ] || { echo "pumpmm: $dir/$f is missing" >&2; exit 1; }
done
cd "$dir"
say() { echo "pumpmm: $*" >&2; }

# An aborted run can still exit 0, so read its log too.
spice() {  # spice DECK LOG
  stdbuf -oL ngspice -b "$1" > "$2" 2>&1 || { say "ngspice failed on $1; see $dir/$2"; tail -5 "$2" >&2; exit 1; }
  if grep -Eq '^(Error|ERROR)|Timestep too small|simulation\(s\) aborted|failed!|IC on non-existent node' "$2"; then
    say "ngspice reported an error on $1; see $dir/$2"
    grep -E '^(Error|ERROR)|Timestep too small|aborted|failed!|IC on non-existent' "$2" | head -3 >&2; exit 1
  fi
}

# Keep only the cells that the two decks use. Each of the 62 runs parsed the kit's whole library
# (0.9 s a run), and each seed's copies were drawn from it.
"$bin/cell_subset" pfd bias cp_fine cp_coarse dumpbuf lockdet BUFx2_ASAP7_75t_R < cells.spice > cells_used.spice 2> cells_used.log \
  || { cat cells_used.log >&2; exit 1; }

# The seed's cells: both pumps, the PFD and one copy of the kit flip-flop for each of its two
# flip-flops, so that the two draw apart. Seed 0 at 0 mV is the nominal circuit.
copies() {  # copies SEED SIGMA DIR
  mkdir -p "$3"
  "$bin/mismatch" "$1" "$2" cp_coarse cp_fine pfd DFFASRHQNx1_ASAP7_75t_R:2 < cells_used.spice > "$3/cells_mm.spice" 2> "$3/mismatch.log" \
    || { cat "$3/mismatch.log" >&2; exit 1; }
  sed -i -E '/^\.subckt pfd_m0 /,/^\.ends/{s/^(xffu .* )DFFASRHQNx1_ASAP7_75t_R$/\1dffasrhqnx1_asap7_75t_r_m0/; s/^(xffd .* )DFFASRHQNx1_ASAP7_75t_R$/\1dffasrhqnx1_asap7_75t_r_m1/}' "$3/cells_mm.spice"
  [ "$(sed -n '/^\.subckt pfd_m0 /,/^\.ends/p' "$3/cells_mm.spice" | grep -Ec '^xff[ud] .* dffasrhqnx1_asap7_75t_r_m[01]$')" = 2 ] \
    || { say "seed $1: the PFD's flip-flops were not given their copies"; exit 1; }
  cp header.spice "$root/benches/pumpmm/iv.sp" "$root/benches/pumpmm/pfd.sp" "$3/"
}

# nominal PFD: its reset overlap
say "nominal PFD, 0.40 ns"
copies 0 0 nominal
( cd nominal && spice pfd.sp pfd.log )

# one DC sweep and one PFD edge a seed, sigma 15 mV at one fin
sigma=15
args=()
for seed in $(seq 1 30); do
  say "seed $seed of 30"
  copies "$seed" "$sigma" "seed$seed"
  ( cd "seed$seed" && spice iv.sp iv.log && spice pfd.sp pfd.log )
  args+=("$seed:seed$seed/iv.txt:seed$seed/pfd.txt")
done

say "reduce"
"$bin/pumpmm" "$vdd" nominal/pfd.txt "${args[@]}" > pumpmm.out || { cat pumpmm.out >&2; exit 1; }
cat pumpmm.out
echo "sigma_1fin_mv = $sigma"

#!/bin/bash
# Pump mismatch bench
# Usage: benches/pumpmm/run.sh RUN_DIR
# RUN_DIR holds header.spice and cells.spice. The worst up/dn mismatch over 30 fixed seeds of
# threshold offset is turned into a static phase offset with this call's PFD reset overlap.
set -euo pipefail
dir=$(cd "${1:?usage: run.sh RUN_DIR}" && pwd)
root=$(cd "$(dirname "$0")/../.." && pwd)
bin=$root/build/bin
for tool in pfd_meas mismatch pumpmm; do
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

# reset overlap from the PFD bench
# The deck runs with KLU and stops at 14 ns, after the second aligned cycle (13 ns). The overlap
# is the narrower pulse of the two aligned cycles, so the later skews of the 21 ns run never
# enter it.
say "pfd: reset overlap, 14 ns"
sed -e "s|\.\./\.\./\.\./bin/pfd_meas|$bin/pfd_meas|" -e 's|^tran 1p 21n 0 1p uic$|tran 1p 14n 0 1p uic|' \
  -e '/^\.include cells\.spice$/a .option klu' "$root/benches/blocks/pfd.sp" > pfd.sp
grep -q '^tran 1p 14n 0 1p uic$' pfd.sp && grep -q '^\.option klu$' pfd.sp \
  || { say "the PFD deck's tran or include line has changed, so pfd.sp was not cut"; exit 1; }
spice pfd.sp pfd.log
overlap=$(sed -n 's/^reset_overlap_ps = \([-+0-9.eE]*\)$/\1/p' pfd.log)
[ -n "$overlap" ] || { say "no reset overlap in pfd.log"; exit 1; }
say "reset overlap $overlap ps"

# one DC sweep a seed, sigma 15 mV at one fin
sigma=15
args=()
for seed in $(seq 1 30); do
  say "seed $seed of 30"
  mkdir -p "seed$seed"
  "$bin/mismatch" "$seed" "$sigma" cp_coarse cp_fine < cells.spice > "seed$seed/cells_mm.spice" 2> "seed$seed/mismatch.log" \
    || { cat "seed$seed/mismatch.log" >&2; exit 1; }
  cp header.spice "$root/benches/pumpmm/iv.sp" "seed$seed/"
  ( cd "seed$seed" && spice iv.sp iv.log )
  args+=("$seed:seed$seed/iv.txt")
done

say "reduce"
"$bin/pumpmm" "$overlap" "${args[@]}" > pumpmm.out || { cat pumpmm.out >&2; exit 1; }
cat pumpmm.out
echo "sigma_1fin_mv = $sigma"

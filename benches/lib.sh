# Bench helpers, sourced by the command benches

# stop the runs still going when the bench exits
kill_tree() { local c; for c in $(pgrep -P "$1"); do kill_tree "$c"; done; kill "$1" 2> /dev/null || true; }
stop_runs_on_exit() { trap 'for p in $(jobs -p); do kill_tree "$p"; done' EXIT; }

# CPU of the bench and all its ended runs, and its wall time
print_cpu() {  # print_cpu FILE (bash's times, written there: no subshell)
  times > "$1"
  awk -v wall="$SECONDS" 'function s(x, a) { split(x, a, "m"); return a[1] * 60 + a[2] }
    NR == 2 { printf "cpu_s = %.1f\nwall_s = %d\n", s($1) + s($2), wall }' "$1"
}

# One run a core over every bench at once: signoff starts the jobs together, so a run waits here
# for a free slot (a lock file under build/slots) and holds it to its end. A block bench's one run
# (SLOT_SHORT=1) looks five times as often and goes ahead after two minutes without a slot, so
# that its job's short time limit (5 to 45 minutes) cannot lapse in the queue. The pumpmm bench's
# 61 short runs in a row do not wait at all. The loop and supply benches' runs (SLOT_POLL=0.2)
# look as often, so their long decks start first and the other benches' runs fill in behind.
export run_slots_dir=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)/build/slots

# Slots: the cores, at most 8. signoff sets OMP_NUM_THREADS=1 in its jobs, and nproc counts that,
# so it is unset here. A container's CPU quota is not in nproc, so the cgroup's is read too. Eight
# is the CI machine's count: with more runs than cores each run's CPU time grew about twice
# (CI runs of 52845db and f777742 against that of 9b3b535).
run_slot_count() {
  local n q p
  n=$(env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)
  if [ -r /sys/fs/cgroup/cpu.max ]; then
    read -r q p < /sys/fs/cgroup/cpu.max
  elif [ -r /sys/fs/cgroup/cpu/cpu.cfs_quota_us ] && [ -r /sys/fs/cgroup/cpu/cpu.cfs_period_us ]; then
    q=$(< /sys/fs/cgroup/cpu/cpu.cfs_quota_us); p=$(< /sys/fs/cgroup/cpu/cpu.cfs_period_us)
  fi
  if [[ "${q:-}" =~ ^[0-9]+$ ]] && [[ "${p:-}" =~ ^[1-9][0-9]*$ ]] && [ $((q / p)) -lt "$n" ]; then
    n=$((q / p)); [ "$n" -ge 1 ] || n=1
  fi
  [ "$n" -le 8 ] || n=8
  echo "$n"
}

slot() {  # slot COMMAND...
  local n=${RUN_SLOTS:-$(run_slot_count)} i fd rc poll=${SLOT_POLL:-1} cap= start=$SECONDS
  [[ "$n" =~ ^[1-9][0-9]*$ ]] || { echo "slot: RUN_SLOTS must be a whole number, got '$n'" >&2; return 2; }
  [ -z "${SLOT_SHORT:-}" ] || { poll=0.2; cap=120; }
  mkdir -p "$run_slots_dir"
  while :; do
    for ((i = 1; i <= n; i++)); do
      exec {fd}> "$run_slots_dir/$i"
      if flock -n "$fd"; then
        rc=0; "$@" {fd}>&- || rc=$?
        exec {fd}>&-
        return $rc
      fi
      exec {fd}>&-
    done
    # a short run past its wait
    if [ -n "$cap" ] && [ $((SECONDS - start)) -ge "$cap" ]; then
      rc=0; "$@" || rc=$?
      return $rc
    fi
    sleep "$poll"
  done
}

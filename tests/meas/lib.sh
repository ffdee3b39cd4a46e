# Measurement tests: shared setup
# Sourced by a test once it has set bin: a scratch folder, the tally and a range check.
[ -x "$bin" ] || { echo "$(basename "$bin") tests: $bin is missing (make tools)" >&2; exit 1; }
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
fails=0
ok() { echo "  pass  $1"; }
bad() { echo "  FAIL  $1"; fails=$((fails + 1)); }

# expect NAME OUTPUT KEY LOW HIGH
expect() {
  local got
  got=$(sed -n "s/^$3 = //p" <<< "$2")
  if [ -n "$got" ] && awk -v g="$got" -v a="$4" -v b="$5" 'BEGIN { exit !(g >= a && g <= b) }'; then
    ok "$1: $3 = $got"
  else
    bad "$1: $3 = ${got:-none}, want $4 to $5"
  fi
}

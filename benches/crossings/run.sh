#!/usr/bin/env bash
# Runs each block's shortest bench once at the crossings of the corners, outside CI.
# Every run keeps its own folder and log under build/crossings; the figures go to
# build/crossings/summary.txt in the order below. JOBS runs (default 1) go at once,
# each a single ngspice thread.
set -u
cd "$(dirname "$0")/../.."
out=build/crossings
jobs=${JOBS:-1}
mkdir -p "$out"
list=$out/runs.txt
: > "$list"

add() {
  echo "$*" >> "$list"
}

crossings=benches/crossings/crossings.toml
for corner in slow_cold fast_hot_low ss_bcs ff_wcs; do
  for bench in ac loop cm_loop clamp vcm gm_bias offset comparator por vga1_stage; do
    add "$bench-$corner" "$crossings" "$bench" --corner "$corner" --samples 0
  done
done

# supply ramps of the constant-gm bias
add gm_bias-ramp10 signoff/bomgain.toml gm_bias --corner typ --at tramp=10e-6
add gm_bias-ramp100 signoff/bomgain.toml gm_bias --corner typ --at tramp=100e-6

# whole circuit with a slow supply and a late reference
add startup-ramp100 signoff/bomgain.toml startup --corner typ --samples 0 --at ramp=100e-6
add startup-late-iref signoff/bomgain.toml startup --corner typ --samples 0 --at iref_delay=25e-6

# the long runs first, so that they overlap the short ones
{ grep '^startup' "$list"; grep -v '^startup' "$list"; } > "$out/order.txt"

one() {
  local name=$1
  shift
  rm -f "$out/$name.status"
  if signoff sim "$@" -j 1 --out "$out/$name" > "$out/$name.log" 2>&1; then
    echo ok > "$out/$name.status"
  else
    echo failed > "$out/$name.status"
  fi
}
export -f one
export out
xargs -P "$jobs" -L 1 bash -c 'one "$@"' _ < "$out/order.txt"

: > "$out/summary.txt"
failed=0
while read -r name rest; do
  echo "== $name: signoff sim $rest" >> "$out/summary.txt"
  if [ "$(cat "$out/$name.status" 2>/dev/null)" = ok ]; then
    grep -v '^Not a sign-off' "$out/$name.log" >> "$out/summary.txt"
  else
    failed=$((failed + 1))
    tail -n 5 "$out/$name.log" >> "$out/summary.txt" 2>/dev/null || echo "no log" >> "$out/summary.txt"
  fi
done < "$list"
echo "runs that ended non-zero: $failed" >> "$out/summary.txt"
cat "$out/summary.txt"

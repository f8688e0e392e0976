#!/usr/bin/env bash
# Runs each block's shortest bench once at the crossings of the corners, outside CI.
# Every run keeps its own folder under build/crossings; the figures go to build/crossings/summary.txt.
set -u
cd "$(dirname "$0")/../.."
out=build/crossings
mkdir -p "$out"
: > "$out/summary.txt"
failed=0

run() {
  local name=$1
  shift
  echo "== $name: signoff sim $*" | tee -a "$out/summary.txt"
  if signoff sim "$@" -j 1 --out "$out/$name" > "$out/$name.log" 2>&1; then
    grep -v '^Not a sign-off' "$out/$name.log" | tee -a "$out/summary.txt"
  else
    failed=$((failed + 1))
    tail -n 5 "$out/$name.log" | tee -a "$out/summary.txt"
  fi
}

crossings=benches/crossings/crossings.toml
for corner in slow_cold fast_hot_low ss_bcs ff_wcs; do
  for bench in ac loop clamp vcm gm_bias offset comparator por vga1_stage; do
    run "$bench-$corner" "$crossings" "$bench" --corner "$corner" --samples 0
  done
done

# supply ramps of the constant-gm bias
run gm_bias-ramp10 signoff/bomgain.toml gm_bias --corner typ --at tramp=10e-6
run gm_bias-ramp100 signoff/bomgain.toml gm_bias --corner typ --at tramp=100e-6

# whole circuit with a slow supply and a late reference
run startup-ramp100 signoff/bomgain.toml startup --corner typ --samples 0 --at ramp=100e-6
run startup-late-iref signoff/bomgain.toml startup --corner typ --samples 0 --at iref_delay=25e-6

echo "runs that gave no figures: $failed" | tee -a "$out/summary.txt"

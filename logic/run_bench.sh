#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

out=${SIGNOFF_DIR:-build/logic}
mkdir -p "$out"
rm -f "$out/bench.vvp" "$out/reset.vvp" "$out/bench.log" "$out/reset.log"

iverilog -g2012 -o "$out/bench.vvp" logic/tb/offset_search_tb.sv logic/offset_search.sv
iverilog -g2012 -o "$out/reset.vvp" logic/tb/offset_search_reset_tb.sv logic/offset_search.sv

vvp -n "$out/bench.vvp" +params=model/typ.params > "$out/bench.log"
vvp -n "$out/reset.vvp" > "$out/reset.log"

python3 logic/bench_result.py "$out/bench.log" "$out/reset.log"

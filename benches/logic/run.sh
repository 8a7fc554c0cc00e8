#!/bin/bash
# the search logic's self-checking bench and its reset test, in Icarus
set -euo pipefail

out=$(realpath -m "${1:-build/logic}")
bench=benches/logic
mkdir -p "$out"

iverilog -g2012 -Wall -s tislew_sar_tb -o "$out/bench.vvp" \
  rtl/tislew_sar.sv model/tislew_model.sv $bench/tislew_sar_monitor.sv $bench/tislew_sar_tb.sv
iverilog -g2012 -Wall -s tislew_sar_reset_tb -o "$out/reset.vvp" \
  rtl/tislew_sar.sv $bench/tislew_sar_reset_tb.sv

vvp -n "$out/bench.vvp" > "$out/bench.log"
vvp -n "$out/reset.vvp" > "$out/reset.log"

# a run that stopped before its summary prints no figure
grep -q "^failures = [0-9]*$" "$out/bench.log" || { echo "bench.log has no failures line" >&2; exit 1; }
grep -q "^reset_unknowns = [0-9]*$" "$out/reset.log" || { echo "reset.log has no reset_unknowns line" >&2; exit 1; }
grep -h "^FAIL" "$out/bench.log" "$out/reset.log" | head -20 || true
grep -hE "^(lanes|first_open_edge|open_cycles|done_edge|failures|reset_unknowns) = " "$out/bench.log" "$out/reset.log"

#!/bin/bash
# search logic bench and reset test
set -euo pipefail

out=$(realpath -m "${1:-build/logic}")
bench=benches/logic
cells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell
liberty=$cells/lib/sg13g2_stdcell_typ_1p20V_25C.lib
mkdir -p "$out"

yosys -q -l "$out/synth.log" -p "read_slang rtl/tislew_sar.sv; synth -top tislew_sar -flatten; \
  dfflibmap -liberty $liberty; abc -liberty $liberty; \
  hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; opt_clean; \
  write_verilog -noattr $out/tislew_sar_cells.v" > /dev/null \
  || { tail -20 "$out/synth.log" >&2; exit 1; }

iverilog -g2012 -Wall -s tislew_sar_tb -o "$out/bench.vvp" \
  rtl/tislew_sar.sv model/tislew_model.sv $bench/tislew_sar_monitor.sv $bench/tislew_sar_tb.sv
iverilog -g2012 -Wall -s tislew_sar_reset_tb -o "$out/reset.vvp" \
  rtl/tislew_sar.sv $bench/tislew_sar_reset_tb.sv

# the kit's cell models draw a 'sorry' for each ifnone path; Icarus ignores those paths
iverilog -g2012 -s tislew_sar_reset_tb -o "$out/reset_cells.vvp" "$out/tislew_sar_cells.v" \
  "$cells/verilog/sg13g2_udp.v" "$cells/verilog/sg13g2_stdcell.v" $bench/tislew_sar_reset_tb.sv \
  2> "$out/reset_cells.compile.log" || { cat "$out/reset_cells.compile.log" >&2; exit 1; }

vvp -n "$out/bench.vvp" > "$out/bench.log"
vvp -n "$out/reset.vvp" > "$out/reset.log"
vvp -n "$out/reset_cells.vvp" +view=cells > "$out/reset_cells.log"

# a run that stopped before its summary prints no figure
grep -q "^failures = [0-9]*$" "$out/bench.log" || { echo "bench.log has no failures line" >&2; exit 1; }
for log in reset reset_cells; do
  grep -q "^reset_unknowns = [0-9]*$" "$out/$log.log" || { echo "$log.log has no reset_unknowns line" >&2; exit 1; }
done
grep -h "^FAIL" "$out/bench.log" "$out/reset.log" "$out/reset_cells.log" | head -20 || true
grep -hE "^(lanes|first_open_edge|open_cycles|done_edge|failures) = " "$out/bench.log"
grep -h "^reset_unknowns = " "$out/reset.log" "$out/reset_cells.log"

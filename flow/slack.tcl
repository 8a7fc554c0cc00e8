read_liberty $::env(LIBERTY)
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(RESULTS)/6_final.sdc
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

puts "setup_slack_$::env(CORNER)_ns = [sta::format_time [sta::worst_slack_cmd max] 3]"
puts "hold_slack_$::env(CORNER)_ns = [sta::format_time [sta::worst_slack_cmd min] 3]"

# one corner a run: TIMING_LIB, RESULTS and SDC come from run.sh

read_liberty $::env(TIMING_LIB)
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(SDC)
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# sign-off derate, repeated here so that it never rests on the flow's copy of the SDC
set_timing_derate -early 0.95
set_timing_derate -late 1.05

report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3
report_power

puts "setup_slack_ns [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "hold_slack_ns [sta::format_time [sta::worst_slack_cmd min] 4]"
lassign [sta::design_power [sta::cmd_scene]] internal switching leakage total
puts "power_w $total"
puts "leakage_w $leakage"

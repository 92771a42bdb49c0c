# Sign-off slack of the routed sequencer at one corner
read_db $::env(RESULTS)/6_final.odb
read_liberty $::env(CORNER_LIB)
read_sdc $::env(COBTUNE_ROOT)/flow/cobtune_fsm.sdc
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# Report the worst setup and hold slack, in ns
report_worst_slack -max
report_worst_slack -min
puts "setup_slack_ns = [format %.3f [expr {[sta::worst_slack_cmd max] * 1e9}]]"
puts "hold_slack_ns = [format %.3f [expr {[sta::worst_slack_cmd min] * 1e9}]]"
exit

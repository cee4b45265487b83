# Sign-off timing of the routed conversion control at one corner

set results $::env(FLOW_RESULTS)
set corner $::env(FLOW_CORNER)

# Load the routed netlist and the flow's parasitics
read_liberty $::env(FLOW_LIBERTY)
read_verilog $results/6_final.v
link_design saawta_ctrl
read_spef $results/6_final.spef

# Constrain with the clock tree built
set ::clock_tree_built 1
set sta_recovery_removal_checks_enabled 1
source $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Read the parasitics again, because a load set after them is timed wrongly
read_spef $results/6_final.spef
report_parasitic_annotation
check_setup -verbose

report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4

# Print the worst slacks for the flow script
foreach side {max min} check {setup hold} {
    set slack [sta::worst_slack_cmd $side]
    puts [format "worst_%s_slack %s %.6g" $check $corner [sta::time_sta_ui $slack]]
}

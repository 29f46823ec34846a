# OpenSTA on the routed netlist at one Liberty corner, with the flow's SPEF
set sta_recovery_removal_checks_enabled 1

read_liberty $env(LIBERTY)
read_verilog $env(NETLIST)
link_design conversion_control
read_spef $env(SPEF)
report_parasitic_annotation -report_unannotated

set ::clock_tree_built 1
read_sdc $env(SDC)

# Record of the worst paths and of what the constraints leave out
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -fields {slew cap input_pins}
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -fields {slew cap input_pins}
report_check_types -max_slew -max_capacitance -max_fanout -violators
check_setup -verbose

set setup [sta::time_sta_ui [sta::worst_slack_cmd max]]
set hold [sta::time_sta_ui [sta::worst_slack_cmd min]]
set report [open $env(REPORT) w]
puts $report [format "setup_slack_ns = %.4f" $setup]
puts $report [format "hold_slack_ns = %.4f" $hold]
close $report

read_liberty $::env(FLOW_LIBERTY)
read_verilog $::env(FLOW_NETLIST)
link_design $::env(DESIGN_NAME)
read_sdc [file join [file dirname [info script]] constraint.sdc]
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_SPEF)

# Every cell and net delay 5 % slow on late paths and 5 % fast on early ones
set_timing_derate -early 0.95
set_timing_derate -late 1.05

report_parasitic_annotation -report_unannotated
check_setup -verbose
report_checks -path_delay min_max -group_path_count 5 -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

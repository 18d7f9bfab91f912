# Sequencer timing at one Liberty corner, on the routed netlist and its SPEF

read_liberty $::env(FLOW_LIBERTY)
read_verilog $::env(FLOW_RESULTS)/6_final.v
link_design test_sequencer
read_spef $::env(FLOW_RESULTS)/6_final.spef

set ::clock_tree_built 1
source $::env(FLOW_SDC)

# 5% derate, whatever the SDC sets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# A load set after the SPEF is timed wrongly until the SPEF is read again.
read_spef $::env(FLOW_RESULTS)/6_final.spef

report_parasitic_annotation
report_checks -path_delay max -format end -group_path_count 100000 -endpoint_path_count 1 -digits 4
report_checks -path_delay min -format end -group_path_count 100000 -endpoint_path_count 1 -digits 4
report_checks -path_delay max -digits 4
report_checks -path_delay min -digits 4

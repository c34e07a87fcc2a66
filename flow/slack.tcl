# worst setup and hold slack of the final netlist at one corner, run by ctrl_flow.sh
read_liberty $::env(CORNER_LIB)
read_verilog $::env(FINAL_NETLIST)
link_design ocobpf_tune
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FINAL_SPEF)

set_timing_derate -early 0.95
set_timing_derate -late 1.05

report_parasitic_annotation -report_unannotated
report_checks -path_delay min_max -digits 3 > $::env(PATHS_REPORT)
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

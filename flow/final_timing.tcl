set results $::env(TRIM_RESULTS)
set reports $::env(TRIM_REPORTS)

read_liberty $::env(TRIM_LIB)
read_verilog $results/6_final.v
link_design lovage_trim_search
read_spef $results/6_final.spef

set ::clock_tree_built 1
source $::env(TRIM_SDC)

# read the parasitics again, since a load set after them is timed wrongly until then
read_spef $results/6_final.spef

write_sdc $reports/constraints.sdc
check_setup -verbose > $reports/check_setup.rpt
report_worst_slack -max -digits 4 > $reports/setup.rpt
report_worst_slack -min -digits 4 > $reports/hold.rpt
report_checks -path_delay max -group_path_count 5 -fields {slew cap input_pins} -digits 4 > $reports/setup_paths.rpt
report_checks -path_delay min -group_path_count 5 -fields {slew cap input_pins} -digits 4 > $reports/hold_paths.rpt

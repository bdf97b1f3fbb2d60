# One corner's Liberty alone, on the routed design and its extracted parasitics
read_liberty $::env(AGREF_LIB)
read_db $::env(AGREF_RESULTS)/6_final.odb
read_spef $::env(AGREF_RESULTS)/6_final.spef

set ::clock_tree_built 1
read_sdc $::env(AGREF_SDC)
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# REPORTS
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

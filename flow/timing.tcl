read_db $::env(ODB)
read_liberty $::env(LIBERTY)
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $::env(SPEF)
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# CHECKS
check_setup -verbose
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 3
report_clock_skew
report_tns -digits 4

# FIGURES
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

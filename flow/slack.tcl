# eurypa control logic, worst slack at one corner

read_lef $::env(TECH_LEF)
read_lef $::env(SC_LEF)
read_liberty $::env(CORNER_LIB)
read_db $::env(FINAL_DIR)/6_final.odb
read_sdc $::env(FINAL_DIR)/6_final.sdc
read_spef $::env(FINAL_DIR)/6_final.spef

# derate by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# report both checks
report_checks -path_delay min_max -format full_clock_expanded -digits 3
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

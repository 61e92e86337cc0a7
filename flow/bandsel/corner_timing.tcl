set results $::env(BANDSEL_RESULTS)
set out $::env(BANDSEL_OUT)

# Routed design at one Liberty corner
read_db $results/6_final.odb
read_liberty $::env(BANDSEL_LIB)
read_spef $results/6_final.spef

# The SDC sets loads that are timed only once the SPEF is read again
set ::clock_tree_built 1
read_sdc $::env(BANDSEL_SDC)
read_spef $results/6_final.spef

# Constraints as read, derates among them
write_sdc -no_timestamp $out/constraints.sdc

# REPORTS
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 4 > $out/setup.rpt
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 4 > $out/hold.rpt
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

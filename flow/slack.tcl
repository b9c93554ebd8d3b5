# -----------------------------------------------------------------------------
# slack.tcl  Worst slack of the routed controller at one corner
# -----------------------------------------------------------------------------

read_db $::env(STA_RESULTS)/6_final.odb
read_liberty $::env(STA_LIB)
read_spef $::env(STA_RESULTS)/6_final.spef

# The SPEF goes in before the SDC because the port budgets are measured
# from the propagated clock arrival.
set ::clock_tree_built 1
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]

# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------

puts "corner $::env(STA_CORNER) [file tail $::env(STA_LIB)]"
check_setup -verbose
report_checks -path_delay max -group_path_count 1 -format full_clock_expanded -digits 4
report_checks -path_delay min -group_path_count 1 -format full_clock_expanded -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

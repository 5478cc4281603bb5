# himtherm digital timing at one corner

# Load the final layout with one corner's Liberty
read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_ODB)
read_spef $::env(FLOW_SPEF)

# Read the constraints with the tree built
set ::clock_tree_built 1
source $::env(HIMTHERM_SDC)
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# List what is left unconstrained
check_setup -verbose

# Report the worst paths
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay max -through [get_pins -hierarchical */RESET_B] -digits 3
report_tns -digits 3

# Write the worst setup and hold slack
# An empty search returns a huge slack, which would hide a missing constraint.
set setup [worst_slack -max]
set hold [worst_slack -min]
foreach slack [list $setup $hold] {
  if {abs($slack) > 1e6} {
    error "no constrained path found"
  }
}
set report [open $::env(FLOW_REPORT) w]
puts $report [format "worst_setup_ns %.4f" $setup]
puts $report [format "worst_hold_ns %.4f" $hold]
close $report

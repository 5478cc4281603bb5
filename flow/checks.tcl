# himtherm digital checks of the final layout

read_db $::env(FLOW_ODB)
set block [ord::get_db_block]

# Check antennas
set antenna [check_antennas -report_file $::env(FLOW_ANTENNA_REPORT)]

# Count unplaced instances
set unplaced 0
foreach inst [$block getInsts] {
  if {![$inst isPlaced]} {
    puts "unplaced: [$inst getName]"
    incr unplaced
  }
}

# Count signal nets with two or more pins and no wire
set unrouted 0
foreach net [$block getNets] {
  if {[$net isSpecial] || [$net getSigType] in {POWER GROUND}} continue
  set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
  if {$pins >= 2 && [$net getWire] eq "NULL"} {
    puts "unrouted: [$net getName]"
    incr unrouted
  }
}

# Write the counts
set report [open $::env(FLOW_REPORT) w]
puts $report "antenna_violations $antenna"
puts $report "unplaced_instances $unplaced"
puts $report "unrouted_nets $unrouted"
close $report

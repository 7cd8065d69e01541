# after the flow's final report (RCX parasitics read): worst setup and hold slack at each
# corner, antenna violations and unrouted signal nets of the final database, into
# REPORTS_DIR/6_corners.rpt for cushion_bias/flow.py
set rpt [open $::env(REPORTS_DIR)/6_corners.rpt w]
puts $rpt "# cb_logic after routing and finishing; slack in ns, from find_timing_paths at each corner"
foreach corner $::env(CORNERS) {
  set row "corner $corner"
  foreach {check delay} {setup max hold min} {
    set path [lindex [find_timing_paths -path_delay $delay -scenes $corner -sort_by_slack] 0]
    if { $path == "" } {
      error "no $check path at corner $corner"
    }
    append row " $check [sta::format_time [$path slack] 4]"
  }
  puts $rpt $row
}

puts $rpt "antenna_nets [check_antennas]"

# signal nets with two or more pins and no wire
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if { [$net getSigType] in {POWER GROUND} || [$net isSpecial] } {
    continue
  }
  if { [llength [$net getITerms]] + [llength [$net getBTerms]] < 2 } {
    continue
  }
  if { [$net getWire] == "NULL" } {
    incr unrouted
  }
}
puts $rpt "unrouted_nets $unrouted"
puts $rpt "routed [[ord::get_db_block] designIsRouted 0]"
close $rpt

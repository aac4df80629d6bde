# The flow's own metrics keep only the worst slack over all corners, so
# each corner's is written here for the flow bench.
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  puts $report [format "%s setup %.4f" $corner [sta::worst_slack -max -corner $corner]]
  puts $report [format "%s hold %.4f" $corner [sta::worst_slack -min -corner $corner]]
}
close $report

# The enable of each clock gate is checked against the gate's clock by the
# cell's own setup and hold arcs. A check that no path reaches is written as
# none, and the bench fails on it where it is required.
set report [open $::env(REPORTS_DIR)/6_gate_slack.rpt w]
foreach corner $::env(CORNERS) {
  foreach gate {clock_gate comparator_gate} {
    foreach {check delay} {setup max hold min} {
      set paths [find_timing_paths -to [get_pins $gate/GATE] -path_delay $delay -corner $corner]
      if { [llength $paths] == 0 } {
        puts $report [format "%s %s %s none" $corner $gate $check]
      } else {
        puts $report [format "%s %s %s %.4f" $corner $gate $check [get_property [lindex $paths 0] slack]]
      }
    }
  }
}
close $report

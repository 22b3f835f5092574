# worst setup (with recovery) and hold (with removal) slack, one corner at a time
set report [open $::env(REPORTS_DIR)/6_corners.rpt w]
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set worst ""
    foreach path_end [find_timing_paths -path_delay $delay -scenes $corner -group_path_count 1] {
      set slack [$path_end slack]
      if {$worst eq "" || $slack < $worst} {
        set worst $slack
      }
    }
    if {$worst eq ""} {
      set worst none
    } else {
      set worst [sta::format_time $worst 4]
    }
    puts $report "corner $corner ${check}_slack_ns $worst"
  }
}
close $report

foreach corner $::env(CORNERS) {
  report_checks -path_delay min_max -scenes $corner -format full_clock_expanded \
    >> $::env(REPORTS_DIR)/6_corners.rpt
}

set report [file join $::env(REPORTS_DIR) 6_phorvel_checks.rpt]

proc note {report line} {
  set out [open $report a]
  puts $out $line
  close $out
}

close [open $report w]
note $report "corners $::env(CORNERS)"

foreach corner $::env(CORNERS) {
  foreach side {max min} {
    note $report "slack $side $corner"
    report_checks -scenes $corner -path_delay $side -format slack_only >> $report
  }
}

note $report "check_setup"
check_setup -verbose >> $report
note $report "end"

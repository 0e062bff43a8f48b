# check_setup on the floorplanned logic. phorvel/flow_bench.py reads it before the flow goes on, and stops the
# flow there when it lists any item: a clock or delay missing from the constraints shows here already.
set report [file join $::env(REPORTS_DIR) 2_phorvel_checks.rpt]

set out [open $report w]
puts $out "corners $::env(CORNERS)"
puts $out "check_setup"
close $out
check_setup -verbose >> $report
set out [open $report a]
puts $out "end"
close $out

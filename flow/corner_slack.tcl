# POST_FINAL_REPORT_TCL of flow/config.mk: runs at the end of the stock flow's final report, with
# the routed design's extracted parasitics read and the slow and fast corners (OpenSTA's scenes)
# defined. Writes REPORTS_DIR/6_corner_slack.rpt: for each corner, the worst setup (max) and hold
# (min) path's end as report_checks prints it ("No paths found." where none is constrained).
# flow/flow_report.py reads it.
set rpt $::env(REPORTS_DIR)/6_corner_slack.rpt
set f [open $rpt w]
puts $f "# worst slack by corner (report_checks -format end): thr_decoder"
close $f
foreach corner $::env(CORNERS) {
  foreach {path_delay check} {max setup min hold} {
    set f [open $rpt a]
    puts $f "== corner $corner $check"
    close $f
    report_checks -path_delay $path_delay -scenes $corner -format end -digits 4 >> $rpt
  }
}

# ==============================================================================
# corner_slack.tcl    worst path of each group at each corner
# ==============================================================================

foreach corner $::env(CORNERS) {
    set report $::env(REPORTS_DIR)/6_slack_$corner.rpt
    report_checks -path_delay max -scenes $corner -format end -digits 3 > $report
    report_checks -path_delay min -scenes $corner -format end -digits 3 >> $report
}

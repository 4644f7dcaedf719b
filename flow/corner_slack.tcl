# one report for each corner and check, the worst path of each group
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    report_checks -path_delay $delay -scenes $corner -digits 4 -format full_clock_expanded \
      > $::env(REPORTS_DIR)/6_slack_${corner}_${check}.rpt
  }
}

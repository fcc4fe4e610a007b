# ----------------------------------------------------------------
# corners.tcl
# Worst slack of each library corner after extraction
# ----------------------------------------------------------------

# The stock report gives one worst slack over both corners, so each corner's
# setup and hold slack is added to the flow's metrics and path report.
set report $::env(REPORTS_DIR)/6_corners.rpt
close [open $report w]

foreach corner $::env(CORNERS) {
    foreach {check side} {setup max hold min} {
        utl::metric_float "timing__${check}__ws__corner:$corner" [worst_slack -corner $corner -$side]
    }
    report_checks -corner $corner -path_delay min_max -format full_clock_expanded >> $report
}

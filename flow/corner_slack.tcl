# WORST SLACK AT EACH CORNER
# The flow's own report gives only the worst over all corners.
set corner_report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
    foreach {check side} {setup max hold min} {
        puts $corner_report [format "corner %s %s %.4f" $corner $check [worst_slack -corner $corner -$side]]
    }
}
close $corner_report

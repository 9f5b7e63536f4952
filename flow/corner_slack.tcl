# Worst slack at each corner

set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
    set scene [sta::find_scene $corner]
    set setup [expr {[sta::worst_slack_scene $scene max] * 1e9}]
    set hold [expr {[sta::worst_slack_scene $scene min] * 1e9}]
    puts $report [format "%s %.4f %.4f" $corner $setup $hold]
    puts [format "corner %s: worst setup slack %.4f ns, worst hold slack %.4f ns" $corner $setup $hold]
}
close $report

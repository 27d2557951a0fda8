# worst slack of each corner, beside the flow's own worst of all corners
set channel [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
    puts $channel "corner $corner"
    foreach side {max min} {
        puts $channel "worst slack $side [format %.4f [sta::worst_slack -$side -scene $corner]]"
    }
}
close $channel

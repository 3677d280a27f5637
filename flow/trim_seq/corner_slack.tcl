# Worst setup (max) and hold (min) slack of each corner, for sequencer_flow
set fd [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
    puts $fd "corner $corner"
    foreach check {max min} {
        puts $fd [format "worst slack %s %.3f" $check [worst_slack -$check -corner $corner]]
    }
}
close $fd

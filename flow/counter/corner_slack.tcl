# worst setup and hold paths at each corner on their own, after the stock finish report

set corner_report $::env(REPORTS_DIR)/6_corner_slack.rpt
close [open $corner_report w]

foreach corner $::env(CORNERS) {
    set channel [open $corner_report a]
    puts $channel "Corner: $corner"
    close $channel
    report_checks -path_delay max -scenes $corner -format end -digits 3 >> $corner_report
    report_checks -path_delay min -scenes $corner -format end -digits 3 >> $corner_report
}

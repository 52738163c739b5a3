# Worst slack of each corner on the extracted parasitics
set report $::env(REPORTS_DIR)/6_corner_slack.rpt
set file [open $report w]
foreach corner $::env(CORNERS) {
    puts $file "$corner setup [format %.4f [sta::worst_slack -corner $corner -max]]"
    puts $file "$corner hold [format %.4f [sta::worst_slack -corner $corner -min]]"
}
close $file

foreach corner $::env(CORNERS) {
    report_checks -scenes $corner -path_delay min_max -format full_clock_expanded \
        -fields {slew cap fanout} >> $report
}

# The images that final_report.tcl saves next can stop in the GUI on a dummy
# clock load's floating output and wait there for ever, so the report ends here.
exit

# worst slack of each corner, read by flow/figures.py
set report [open $::env(REPORTS_DIR)/6_corners.rpt w]
foreach corner $::env(CORNERS) {
    foreach {figure path_delay} {setup_slack_ns max hold_slack_ns min} {
        set slack [sta::worst_slack_scene $corner $path_delay]
        puts $report "corner $corner $figure [sta::format_time $slack 4]"
    }
}

# a port without a delay or an untimed endpoint would leave its paths out of the slack
set checks $::env(REPORTS_DIR)/6_check_setup.rpt
check_setup -verbose > $checks
set input [open $checks]
set warnings [llength [lsearch -all -regexp [split [read $input] "\n"] {^Warning}]]
close $input
puts $report "constraint_warnings $warnings"
close $report

package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. flow flow.tcl]

# SLACK
set setup_report {Group                                    Slack
----------------------------------------------
asynchronous                            6.1228
clk                                     1.1617
}

test flow-slack-1 {worst group of a setup report} -body {
    worst_slack $setup_report
} -result 1.1617
test flow-slack-2 {worse slack listed second} -body {
    worst_slack "Group Slack\n-----\nasynchronous 0.4161\nclk 0.1139\n"
} -result 0.1139
test flow-slack-3 {worse slack listed first} -body {
    worst_slack "Group Slack\n-----\nclk 0.1139\nasynchronous 0.4161\n"
} -result 0.1139
test flow-slack-4 {a negative slack beats a larger positive one} -body {
    worst_slack "Group Slack\n-----\nasynchronous 0.2500\nclk -0.0520\n"
} -result -0.0520
test flow-slack-5 {empty report} -body {
    worst_slack ""
} -returnCodes error -match glob -result {*no path group*}
test flow-slack-6 {no paths} -body {
    worst_slack "No paths found.\n"
} -returnCodes error -match glob -result {*unexpected line*}
test flow-slack-7 {slack that is not a number} -body {
    worst_slack "Group Slack\n-----\nclk INF\n"
} -returnCodes error -match glob -result {*unexpected line*}
test flow-slack-8 {rows without a table header} -body {
    worst_slack "clk 1.1617\n"
} -returnCodes error -match glob -result {*unexpected line*}

# ROUTING
set route_log {[INFO DRT-0195] Start 2nd optimization iteration.
[INFO DRT-0199]   Number of violations = 84.
[INFO DRT-0195] Start 3rd optimization iteration.
[INFO DRT-0199]   Number of violations = 76.
[INFO DRT-0195] Start 17th optimization iteration.
[INFO DRT-0199]   Number of violations = 3.
[INFO DRT-0198] Complete detail routing.
}

test flow-route-1 {last count of the router, not the largest} -body {
    route_violations $route_log
} -result 3
test flow-route-2 {log without a count} -body {
    route_violations "\[INFO DRT-0198\] Complete detail routing.\n"
} -returnCodes error -match glob -result {*no violation count*}

# ANTENNAS
test flow-antenna-1 {net count, not pin count} -body {
    antenna_violations "\[INFO ANT-0002\] Found 2 net violations.\n\[INFO ANT-0001\] Found 5 pin violations.\n"
} -result 2
test flow-antenna-2 {session log without a check} -body {
    antenna_violations "\[INFO ODB-0227\] LEF file: sg13g2_tech.lef\n"
} -returnCodes error -match glob -result {*found 0*}
test flow-antenna-3 {two checks in one log} -body {
    antenna_violations "Found 0 net violations.\nFound 1 net violations.\n"
} -returnCodes error -match glob -result {*found 2*}

# ELECTRICAL RULES
set electrical_report {max slew

Pin                                    Limit    Slew   Slack
------------------------------------------------------------
_0795_/A1                               0.20    0.92   -0.72 (VIOLATED)
_0799_/A1                               0.20    0.92   -0.72 (VIOLATED)

max fanout

Pin                                   Limit Fanout  Slack
---------------------------------------------------------
clkbuf_0_clk/X                            8     16     -8 (VIOLATED)

}

test flow-electrical-1 {violating pins over every table} -body {
    electrical_violations $electrical_report
} -result 3
test flow-electrical-2 {clean report is empty} -body {
    electrical_violations ""
} -result 0
test flow-electrical-3 {garbled row} -body {
    electrical_violations "max slew\n_0795_/A1 0.20 0.92\n"
} -returnCodes error -match glob -result {*unexpected line*}

# CONSTRAINTS
set constraint_report {Warning: There are 2 input ports missing set_input_delay.
  daz
  ref_len[0]
Warning: There is 1 output port missing set_output_delay.
  flag
}

test flow-constraints-1 {ports of every warning} -body {
    constraint_violations $constraint_report
} -result 3
test flow-constraints-2 {clean report is empty} -body {
    constraint_violations ""
} -result 0
test flow-constraints-3 {a warning with fewer names than its count} -body {
    constraint_violations [string map {"  ref_len\[0\]\n" ""} $constraint_report]
} -returnCodes error -match glob -result {*lists 1 names for 2*}
test flow-constraints-4 {a last warning with more names than its count} -body {
    constraint_violations "${constraint_report}  valid\n"
} -returnCodes error -match glob -result {*lists 4 names for 3*}
test flow-constraints-5 {a name before any warning} -body {
    constraint_violations "  daz\n"
} -returnCodes error -match glob -result {*unexpected line*}
test flow-constraints-6 {garbled warning} -body {
    constraint_violations "Warning: There are two input ports missing set_input_delay.\n  daz\n"
} -returnCodes error -match glob -result {*unexpected line*}

# DRC
test flow-drc-1 {items of a report database} -body {
    klayout_violations "<report-database>\n <categories/>\n <items>\n  <item>\n  </item>\n  <item>\n  </item>\n </items>\n</report-database>\n"
} -result 2
test flow-drc-2 {clean report database} -body {
    klayout_violations "<report-database>\n <items>\n </items>\n</report-database>\n"
} -result 0
test flow-drc-3 {truncated report database} -body {
    klayout_violations "<report-database>\n <items>\n  <item>\n"
} -returnCodes error -match glob -result {*not a complete*}

# MISSING INPUTS
test flow-missing-1 {missing report} -body {
    read_report /nonexistent/lc_slack_max_slow.rpt
} -returnCodes error -match glob -result {missing report*}
test flow-missing-2 {no flow installed} -setup {
    set saved [array get ::env FLOW_HOME]
    set ::env(FLOW_HOME) /nonexistent
    set root [makeDirectory flowroot]
} -body {
    run_flow $root
} -cleanup {
    unset ::env(FLOW_HOME)
    array set ::env $saved
    removeDirectory flowroot
} -returnCodes error -match glob -result {the flow cannot print RESULTS_DIR*}
test flow-missing-3 {FLOW_HOME unset} -setup {
    set saved [array get ::env FLOW_HOME]
    unset -nocomplain ::env(FLOW_HOME)
} -body {
    run_flow [temporaryDirectory]
} -cleanup {
    array set ::env $saved
} -returnCodes error -result {FLOW_HOME is not set}

cleanupTests

package require tcltest
namespace import ::tcltest::*

set runner [file join [file dirname [file normalize [info script]]] .. benches logic logic.tcl]
source $runner

proc parse {text names} {
    set path [makeFile $text logic.log]
    try {
        return [logic::read_log $path $names]
    } finally {
        removeFile logic.log
    }
}

set column_log {case window 0: level 960.7 window 0+128, decision at clock 100 count 973, code 973 valid 1
FAIL window 0: register: 86 clocks wrong, first at clock 102 after start: code 972 valid 1, expected 973 valid 1
FAIL window 0: code: code 896 valid 1 for level 960.7, expected 971 to 975
failures = 2
column_tb.sv:294: $finish called at 31304000 (1ps)}

set reset_log {UNKNOWN power-up before a clock edge: valid = x
FAIL reset at clock 55: code = 522, expected 0
reset_unknowns = 1
failures = 1}

# COLUMN BENCH LOG
test logic-1 {a known log gives its count} {
    dict get [parse $column_log failures] failures
} 2
test logic-2 {the failure lines are kept} {
    llength [dict get [parse $column_log failures] lines]
} 2
test logic-3 {a clean log counts 0} {
    dict get [parse "case a: code 13 valid 1\nfailures = 0" failures] failures
} 0
test logic-4 {a missing figure line fails} -body {
    parse [string map {"failures = 2" ""} $column_log] failures
} -returnCodes error -match glob -result {*no line 'failures = N'*}
test logic-5 {a garbled count fails} -body {
    parse [string map {"failures = 2" "failures = 2x"} $column_log] failures
} -returnCodes error -match glob -result {*is not a count*}
test logic-6 {a negative count fails} -body {
    parse [string map {"failures = 2" "failures = -2"} $column_log] failures
} -returnCodes error -match glob -result {*is not a count*}
test logic-7 {a count that disagrees with the failure lines fails} -body {
    parse [string map {"failures = 2" "failures = 1"} $column_log] failures
} -returnCodes error -match glob -result {*failures = 1 but 2 FAIL lines*}
test logic-8 {a figure printed twice fails} -body {
    parse "$column_log\nfailures = 2" failures
} -returnCodes error -match glob -result {*printed 2 times*}
test logic-9 {a missing log fails} -body {
    logic::read_log /nonexistent/column.log failures
} -returnCodes error -match glob -result {no log*}

# RESET TEST LOG
test logic-10 {both figures of the reset test} {
    set result [parse $reset_log {reset_unknowns failures}]
    list [dict get $result reset_unknowns] [dict get $result failures]
} {1 1}
test logic-11 {a reset log without its unknown count fails} -body {
    parse [string map {"reset_unknowns = 1" ""} $reset_log] {reset_unknowns failures}
} -returnCodes error -match glob -result {*no line 'reset_unknowns = N'*}
test logic-12 {an unknown line that is not counted fails} -body {
    parse [string map {"reset_unknowns = 1" "reset_unknowns = 0"} $reset_log] {reset_unknowns failures}
} -returnCodes error -match glob -result {*reset_unknowns = 0 but 1 UNKNOWN lines*}

# REPORT
test logic-13 {failures add up over both benches, in either order} {
    set column [dict create failures 3 lines {}]
    set reset [dict create failures 1 reset_unknowns 2 lines {}]
    list [logic::report [list column $column reset $reset]] [logic::report [list reset $reset column $column]]
} [list "failures = 4\nreset_unknowns = 2" "failures = 4\nreset_unknowns = 2"]
test logic-14 {listed lines name their bench} {
    logic::report [list reset [dict create failures 1 reset_unknowns 0 lines {{FAIL x: y}}]]
} "reset: FAIL x: y\nfailures = 1\nreset_unknowns = 0"

# RUNNER
test logic-15 {the runner exits non-zero without Icarus} -setup {
    set folder [makeDirectory logic_run]
    set saved $::env(PATH)
    set ::env(PATH) $folder
} -body {
    list [catch {exec [info nameofexecutable] $::runner 2>@1} output] $output
} -cleanup {
    set ::env(PATH) $saved
    removeDirectory logic_run
} -match glob -result {1 *iverilog is not on the PATH*}

cleanupTests

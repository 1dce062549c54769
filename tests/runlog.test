package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. benches post runlog.tcl]

proc log_of {text} {
    set path [makeFile $text runlog.log]
    set figures [runlog::figures $path]
    removeFile runlog.log
    return $figures
}

test runlog-1 {measure lines as ngspice prints them} {
    dict get [log_of "code_1              =  5.140000e+02\nPower_UW = 4.2e+01 from=  1.0e-06 to=  2.0e-06"] power_uw
} 4.2e+01
test runlog-2 {the last value wins} {
    dict get [log_of "a = 1\na = 2"] a
} 2
test runlog-3 {a later failed value voids the figure} {
    dict exists [log_of "a = 1\na = failed"] a
} 0
test runlog-4 {nan is no figure} {
    dict exists [log_of "a = nan"] a
} 0
test runlog-5 {require names the missing figure} -body {
    runlog::require [dict create a 1] a b
} -returnCodes error -match glob -result {*figure b*}
test runlog-6 {require keeps the order asked} {
    runlog::require [dict create a 1 b 2] b a
} {2 1}
test runlog-7 {a missing log} -body {
    runlog::figures /nonexistent/run.log
} -returnCodes error -match glob -result {no log*}

cleanupTests

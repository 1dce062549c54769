package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. benches post trip.tcl]

# Fine ramp of the offset testbench: 1/16 LSB of 0.78125 mV, ideal at count 983.
set step [expr {0.78125/16}]

test trip-1 {trip at the ideal count} {trip::offset_mv 983 1 983 $step 1023 80} 0.0
test trip-2 {a later step is a positive offset} {
    format %.4f [trip::offset_mv 980 1 983 $step 1023 80]
} 0.1465
test trip-3 {an earlier step is a negative offset} {
    format %.4f [trip::offset_mv 986.0003 1 983 $step 1023 80]
} -0.1465
test trip-4 {decision at the first count is outside the ramp} -body {
    trip::offset_mv 1023 1 983 $step 1023 80
} -returnCodes error -match glob -result {*outside*}
test trip-5 {no decision before the ramp ends} -body {
    trip::offset_mv 0 1 983 $step 1023 80
} -returnCodes error -match glob -result {*outside*}
test trip-6 {no valid flag} -body {
    trip::offset_mv 980 0 983 $step 1023 80
} -returnCodes error -match glob -result {*no decision*}
test trip-7 {garbled figure} -body {
    trip::offset_mv 98x 1 983 $step 1023 80
} -returnCodes error -match glob -result {*not a number*}

cleanupTests

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches post trip.tcl]

# Fine ramp of the offset testbench: 1/8 LSB of 0.78125 mV, ideal at count 995,
# window of 60 counts from 1023.
set step [expr {0.78125/8}]

test trip-1 {trip at the ideal count} {trip::offset_mv 995 1 995 $step 1023 60} 0.0
test trip-2 {a later step is a positive offset} {
    format %.4f [trip::offset_mv 990 1 995 $step 1023 60]
} 0.4883
test trip-3 {an earlier step is a negative offset} {
    format %.4f [trip::offset_mv 998.0003 1 995 $step 1023 60]
} -0.2930
test trip-4 {decision at the first count is outside the ramp} -body {
    trip::offset_mv 1023 1 995 $step 1023 60
} -returnCodes error -match glob -result {*outside*}
test trip-5 {no decision before the ramp ends} -body {
    trip::offset_mv 963 1 995 $step 1023 60
} -returnCodes error -match glob -result {*outside*}
test trip-6 {the window's last count is inside} {
    format %.4f [trip::offset_mv 964 1 995 $step 1023 60]
} 3.0273
test trip-7 {no valid flag} -body {
    trip::offset_mv 990 0 995 $step 1023 60
} -returnCodes error -match glob -result {*no decision*}
test trip-8 {garbled figure} -body {
    trip::offset_mv 99x 1 995 $step 1023 60
} -returnCodes error -match glob -result {*not a number*}

# OFFSET SCRIPT
# Runs benches/post/offset.tcl on a log with the given text, as signoff does.
proc offset_run {text} {
    global root
    set folder [makeDirectory offsetrun]
    if {$text ne ""} {
        set handle [open [file join $folder run.log] w]
        puts $handle $text
        close $handle
    }
    set ::env(SIGNOFF_DIR) $folder
    set code [catch {exec tclsh [file join $root benches post offset.tcl] 2>@1} output]
    removeDirectory offsetrun
    return [list $code $output]
}
set log "code_1 = 9.870000e+02\nvalid_1 = 1.2\nzero_count = 995\nfirst_count = 1023\nwindow_counts = 60\nstep_mv = 0.09765625"

test offset-1 {figure from a log} -body {
    offset_run $log
} -result {0 {offset_mv = 0.78125}}
test offset-2 {a missing figure fails} -body {
    offset_run [string map {"step_mv = 0.09765625" ""} $log]
} -match glob -result {1 *step_mv*}
test offset-3 {a failed measure fails} -body {
    offset_run "$log\ncode_1 = failed"
} -match glob -result {1 *code_1*}
test offset-4 {no log fails} -body {
    offset_run ""
} -match glob -result {1 *no log*}

# DECK GEOMETRY
# The fine step must resolve the offset sigma, and the window must reach 3 LSB
# below the ideal trip and 3 LSB plus 2 counts of latency above it.
proc deck_params {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set found {}
    foreach {- name value} [regexp -all -inline {(\w+)=(\{[^\}]*\}|\S+)} [join [regexp -all -inline -line {^\.param .*$} $text]]] {
        dict set found $name $value
    }
    return $found
}
set deck [deck_params [file join $root benches offset.sp]]

test offset-deck-1 {fine step of 1/8 LSB or finer} -body {
    regexp {^\{lsb/(\d+)\}$} [dict get $deck fine] -> division
    expr {$division >= 8}
} -result 1
# The window holds four sigma of the worst corner's offset (0.52 mV, 2.7 LSB, at ff_hot)
# either side of the mean stored trip, which lies about 1.4 LSB past the ideal with the
# column's latency.
test offset-deck-2 {four sigma below the mean stored trip} -body {
    regexp {^\{lsb/(\d+)\}$} [dict get $deck fine] -> division
    expr {(1023 - [dict get $deck zero]) >= (2.7 - 1.4) * $division}
} -result 1
test offset-deck-3 {four sigma above the mean stored trip} -body {
    regexp {^\{lsb/(\d+)\}$} [dict get $deck fine] -> division
    set last [expr {1023 - [dict get $deck window] + 1}]
    expr {[dict get $deck zero] - $last >= (1.4 + 2.7) * $division}
} -result 1

cleanupTests

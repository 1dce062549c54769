package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. benches post fullscale_record.tcl]

set cases [file join [file dirname [info script]] cases fullscale_record]

proc note_of {args} {
    set output [makeFile {} fullscale.rst]
    fullscale_record::main [list $output {*}$args]
    set handle [open $output]
    set text [read $handle]
    close $handle
    return $text
}

test fullscale-record-1 {a run gives its codes and drifts in order} -body {
    note_of [file join $cases one_run.log]
} -match glob -result "*   \* - ff_hot\n     - 0\n     - 12\n     - 13\n     - 1\n     - 0.83\n     - -1.28\n     - 11.53\n*Shifts over 1 LSB: 0.*"
test fullscale-record-2 {a shift over 1 LSB and a stopped run both count as misses} -body {
    note_of [file join $cases misses.log]
} -match glob -result "*stopped*Shifts over 1 LSB: 2.*"
test fullscale-record-3 {a missing log fails} -body {
    note_of [file join $cases absent.log]
} -returnCodes error -match glob -result {*no log*}
test fullscale-record-4 {a log without its command line fails} -body {
    set path [makeFile "fullscale ff_hot: code_full=13" garbled.log]
    note_of $path
} -returnCodes error -match glob -result {*command*}

cleanupTests

package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. benches post cputime.tcl]

proc make_run {root bench point text} {
    file mkdir [file join $root spec $bench $point]
    set handle [open [file join $root spec $bench $point run.log] w]
    puts $handle $text
    close $handle
}

test cputime-1 {sums by testbench, longest run kept} -setup {
    set root [makeDirectory cpurun]
    make_run $root offset tt_sample_1 "Total analysis time (seconds) = 60.5"
    make_run $root offset tt_sample_2 "Total analysis time (seconds) = 70.25"
    make_run $root conv tt "Total analysis time (seconds) = 160"
} -body {
    cputime_by_bench $root
} -cleanup {
    removeDirectory cpurun
} -result {conv {1 160.0 160.0} offset {2 130.75 70.25}}
test cputime-5 {longest run kept when it comes first} -setup {
    set root [makeDirectory cpurun]
    make_run $root offset tt_sample_1 "Total analysis time (seconds) = 70.25"
    make_run $root offset tt_sample_2 "Total analysis time (seconds) = 60.5"
} -body {
    cputime_by_bench $root
} -cleanup {
    removeDirectory cpurun
} -result {offset {2 130.75 70.25}}
test cputime-2 {two analyses in one run add up} -setup {
    set root [makeDirectory cpurun]
    make_run $root noise tt "Total analysis time (seconds) = 1.5\nTotal analysis time (seconds) = 2.5"
} -body {
    cputime_by_bench $root
} -cleanup {
    removeDirectory cpurun
} -result {noise {1 4.0 4.0}}
test cputime-3 {a run that never ended} -setup {
    set root [makeDirectory cpurun]
    make_run $root conv tt "Doing analysis at TEMP = 27"
} -body {
    cputime_by_bench $root
} -cleanup {
    removeDirectory cpurun
} -returnCodes error -match glob -result {*no analysis time*}
test cputime-6 {garbled analysis time} -setup {
    set root [makeDirectory cpurun]
    make_run $root conv tt "Total analysis time (seconds) = 1.5.2"
} -body {
    cputime_by_bench $root
} -cleanup {
    removeDirectory cpurun
} -returnCodes error -match glob -result {*gives the analysis time as '1.5.2'}
test cputime-4 {no runs at all} -body {
    cputime_by_bench /nonexistent
} -returnCodes error -match glob -result {no run logs*}

cleanupTests

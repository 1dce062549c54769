package require tcltest
namespace import ::tcltest::*

set script [file normalize [file join [file dirname [info script]] .. benches post clocks.tcl]]
source $script

# The fake trees go to a folder of their own outside the project.
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] clocks_test_[pid]]
file mkdir $scratch
configure -tmpdir $scratch

proc write {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle $text
    close $handle
}

# An ngspice log as ngspice writes it, with one length a transient
proc timed_log {seconds args} {
    set text "Note: No compatibility mode selected!\n\nCircuit: * run at tt, 1.2 v, 27 c\n"
    foreach length $args {
        append text "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
        append text "Initial Transient Solution\n--------------------------\nvdd 1.2\n\n"
        append text "No. of Data Rows : 13290\n\n  Measurements for Transient Analysis\n\n"
        append text "code_1              =  9.870000e+02\n"
        append text "tran_end_s          =  $length at=  $length\n"
    }
    append text "\nTotal analysis time (seconds) = $seconds\n"
    return $text
}

proc ngspice_log {args} {
    return [timed_log 83.6 {*}$args]
}

proc deck_run {folder deck log} {
    write [file join $folder run.sp] $deck
    write [file join $folder run.log] $log
}

set tran_deck "* offset\n.tran 0.2n {nend*tclk}\n.meas tran tran_end_s max time\n.end"
set ac_deck "* cmfb\n.control\nop\nac dec 40 1e3 1e10\nrusage time\n.endc\n.end"
set ac_log "Circuit: * run at tt, 1.2 v, 27 c\nNo. of Data Rows : 1\nNo. of Data Rows : 281\nTotal analysis time (seconds) = 0.7"

# Runs of one testbench, each with the given clocks and CPU seconds
proc bench_runs {root bench runs clocks seconds} {
    for {set index 1} {$index <= $runs} {incr index} {
        set log [timed_log $seconds [expr {$clocks * 1e-8}]]
        deck_run [file join $root spec $bench tt_sample_$index] $::tran_deck $log
    }
}

# Figures of the weighted count to four digits
proc rounded {rows} {
    dict map {bench row} $rows {
        lmap value $row {expr {$value eq "-" ? "-" : [format %.4g $value]}}
    }
}

# Two offset samples, an AC run and one fault's rerun of ripple; 142, 142, 0 and 406 clocks.
proc small_tree {root} {
    deck_run [file join $root spec offset tt_sample_1] $::tran_deck [ngspice_log 1.420000e-06]
    deck_run [file join $root spec offset tt_sample_2] $::tran_deck [ngspice_log 1.420000e-06]
    deck_run [file join $root spec cmfb tt] $::ac_deck $::ac_log
    deck_run [file join $root faults ripple_gate run spec ripple tt] $::tran_deck [ngspice_log 4.060000e-06]
    write [file join $root faults ripple_gate patch.log] "patching file benches/ripple.sp"
}

test clocks-1 {known answer by testbench, fault rerun on its own row} -setup {
    set root [makeDirectory run]
    small_tree $root
} -body {
    clocks::count [list $root]
} -cleanup {
    removeDirectory run
} -result {cmfb {1 0.0 0.7} offset {2 284.0 167.2} {ripple (fault ripple_gate)} {1 406.0 83.6}}

test clocks-2 {total lines of the script} -setup {
    set root [makeDirectory run]
    small_tree $root
} -body {
    lrange [split [string trim [exec tclsh $script $root]] \n] end-1 end
} -cleanup {
    removeDirectory run
} -result {{simulated clocks = 690 of 32000} {counted clocks = 690 of 32000 (testbenches over 1.3 times offset's CPU a clock count at that ratio)}}

test clocks-3 {two folders add up by testbench} -setup {
    set one [makeDirectory core]
    set two [makeDirectory column]
    deck_run [file join $one spec cmfb tt] $ac_deck $ac_log
    small_tree $two
} -body {
    clocks::count [list $one $two]
} -cleanup {
    removeDirectory core
    removeDirectory column
} -result {cmfb {2 0.0 1.4} offset {2 284.0 167.2} {ripple (fault ripple_gate)} {1 406.0 83.6}}

test clocks-4 {command run: own decks below it, two transients and two analysis times in one log, summary and Icarus logs skipped} -setup {
    set root [makeDirectory run]
    set run [file join $root spec model tt]
    write [file join $run command.log] "model_code_1 = 512"
    write [file join $run run.log] "core: cpu 2.0 s, wall 2.1 s\nTotal analysis time (seconds) = 60.0"
    write [file join $run icarus run.log] "model: 3 conversions"
    set log "[ngspice_log 2.0e-06 4.0e-07]Total analysis time (seconds) = 10.0\n"
    deck_run [file join $run back] "* back\n.control\ntran 0.1n 2000n\ntran 0.1n 400n\n.endc" $log
    deck_run [file join $run column] $tran_deck [ngspice_log 3.7e-06]
} -body {
    clocks::count [list $root]
} -cleanup {
    removeDirectory run
} -result {model {1 610.0 177.2}}

test clocks-16 {command run whose deck logs under another name} -setup {
    set root [makeDirectory run]
    set run [file join $root spec model tt]
    write [file join $run command.log] "model_code_1 = 512"
    write [file join $run shift run.sp] $tran_deck
    write [file join $run shift run.out] [ngspice_log 1.0e-06]
} -body {
    clocks::count [list $root]
} -cleanup {
    removeDirectory run
} -returnCodes error -match glob -result {*shift/run.sp runs a transient, but run.log beside it is no ngspice log}

test clocks-5 {missing folder} -body {
    clocks::count [list [file join $scratch nothing]]
} -returnCodes error -match glob -result {no folder *}

test clocks-6 {folder without runs} -setup {
    set root [makeDirectory run]
    file mkdir [file join $root spec]
} -body {
    clocks::count [list $root]
} -cleanup {
    removeDirectory run
} -returnCodes error -match glob -result {no runs under *}

test clocks-7 {transient log with no length} -setup {
    set root [makeDirectory run]
    small_tree $root
    set log [string map {tran_end_s code_2} [ngspice_log 1.42e-06]]
    deck_run [file join $root spec offset tt_sample_2] $tran_deck $log
} -body {
    clocks::count [list $root]
} -cleanup {
    removeDirectory run
} -returnCodes error -match glob -result {*tt_sample_2/run.log lacks tran_end_s*}

test clocks-8 {second transient of a log without its length} -setup {
    set root [makeDirectory run]
    set log [ngspice_log 2.0e-06]
    append log "Initial Transient Solution\n"
    deck_run [file join $root spec back tt] $tran_deck $log
} -body {
    clocks::count [list $root]
} -cleanup {
    removeDirectory run
} -returnCodes error -match glob -result {*lacks tran_end_s*}

test clocks-9 {deck with a transient, log with neither start nor length} -setup {
    set root [makeDirectory run]
    deck_run [file join $root spec startup tt] "* startup\n.control\ntran 1n 3u uic\n.endc" $ac_log
} -body {
    clocks::count [list $root]
} -cleanup {
    removeDirectory run
} -returnCodes error -match glob -result {*lacks tran_end_s*}

test clocks-10 {garbled length} -setup {
    set root [makeDirectory run]
    small_tree $root
    deck_run [file join $root spec offset tt_sample_1] $tran_deck [ngspice_log 1.42e-0x6]
} -body {
    clocks::count [list $root]
} -cleanup {
    removeDirectory run
} -returnCodes error -match glob -result {*gives the transient's length as '1.42e-0x6'}

test clocks-11 {failed length measure} -setup {
    set root [makeDirectory run]
    deck_run [file join $root spec offset tt_sample_1] $tran_deck [ngspice_log failed]
} -body {
    clocks::count [list $root]
} -cleanup {
    removeDirectory run
} -returnCodes error -match glob -result {*as 'failed'}

test clocks-12 {run log missing beside its deck} -setup {
    set root [makeDirectory run]
    small_tree $root
    file delete [file join $root spec offset tt_sample_2 run.log]
} -body {
    clocks::count [list $root]
} -cleanup {
    removeDirectory run
} -returnCodes error -match glob -result {*tt_sample_2 has run.sp but no ngspice log*}

test clocks-13 {run folder that holds neither deck nor command} -setup {
    set root [makeDirectory run]
    small_tree $root
    file mkdir [file join $root spec conv tt]
} -body {
    clocks::count [list $root]
} -cleanup {
    removeDirectory run
} -returnCodes error -match glob -result {*neither run.sp nor command.log}

test clocks-14 {folder given twice} -setup {
    set root [makeDirectory run]
    small_tree $root
} -body {
    clocks::count [list $root $root/]
} -cleanup {
    removeDirectory run
} -returnCodes error -match glob -result {*given twice}

test clocks-15 {script exits non-zero when it cannot count} -body {
    list [catch {exec tclsh $script [file join $scratch nothing]} message] $message
} -match glob -result {1 {clocks: no folder *}}

# CPU WEIGHTED COUNT
test clocks-17 {known answer: ripple and a fault's rerun over 1.3 times offset's CPU a clock, delay under} -setup {
    set root [makeDirectory run]
    bench_runs $root offset 2 100 32
    bench_runs $root ripple 1 400 260
    bench_runs $root delay 1 200 76.8
    bench_runs [file join $root faults ripple_gate run] ripple 1 100 80
    deck_run [file join $root spec cmfb tt] $ac_deck $ac_log
} -body {
    rounded [clocks::weigh [clocks::count [list $root]]]
} -cleanup {
    removeDirectory run
} -result {cmfb {1 0 0.7 - - 0} delay {1 200 76.8 0.384 1.2 200} offset {2 200 64 0.32 1 200} ripple {1 400 260 0.65 2.031 812.5} {ripple (fault ripple_gate)} {1 100 80 0.8 2.5 250}}

test clocks-18 {script prints the ratio and the counted total} -setup {
    set root [makeDirectory run]
    bench_runs $root offset 2 100 32
    bench_runs $root ripple 1 400 256
    deck_run [file join $root spec cmfb tt] $ac_deck $ac_log
} -body {
    set lines [split [string trim [exec tclsh $script $root]] \n]
    list [regexp -all -inline -- {\S+} [lindex $lines 3]] [lindex $lines end]
} -cleanup {
    removeDirectory run
} -result {{ripple 1 400 256 0.640 2.00 800} {counted clocks = 1000 of 32000 (testbenches over 1.3 times offset's CPU a clock count at that ratio)}}

test clocks-19 {1.3 times offset counts as is, just over it counts at its ratio} -setup {
    set root [makeDirectory run]
    bench_runs $root offset 1 100 95
    bench_runs $root startup 1 100 123.4
    bench_runs $root delay 1 100 123.5
    bench_runs $root ripple 1 100 123.6
} -body {
    set rows [clocks::weigh [clocks::count [list $root]]]
    lmap bench {startup delay ripple} {format %.2f [lindex [dict get $rows $bench] end]}
} -cleanup {
    removeDirectory run
} -result {100.00 100.00 130.11}

test clocks-20 {same count whichever folder comes first} -setup {
    set core [makeDirectory core]
    set column [makeDirectory column]
    bench_runs $core offset 2 100 32
    bench_runs $column ripple 1 400 260
    bench_runs $column offset 1 100 56
    bench_runs $column delay 1 100 30
} -body {
    set counts {}
    foreach folders [list [list $core $column] [list $column $core]] {
        set rows [clocks::weigh [clocks::count $folders]]
        lappend counts [lmap bench {delay offset ripple} {format %.1f [lindex [dict get $rows $bench] end]}]
    }
    set counts
} -cleanup {
    removeDirectory core
    removeDirectory column
} -result {{100.0 300.0 650.0} {100.0 300.0 650.0}}

test clocks-21 {transient log without analysis time} -setup {
    set root [makeDirectory run]
    bench_runs $root offset 2 100 32
    set log [string map {"Total analysis time" "Total elapsed time"} [timed_log 40 1.0e-06]]
    deck_run [file join $root spec ripple tt] $tran_deck $log
} -body {
    clocks::count [list $root]
} -cleanup {
    removeDirectory run
} -returnCodes error -match glob -result {*ripple/tt/run.log has transients but no analysis time*}

test clocks-22 {command run whose own deck log lacks the analysis time} -setup {
    set root [makeDirectory run]
    set run [file join $root spec model tt]
    write [file join $run command.log] "model_code_1 = 512"
    write [file join $run run.log] "Total analysis time (seconds) = 60.0"
    deck_run [file join $run column] $tran_deck [ngspice_log 3.7e-06]
    set log [string map {"Total analysis time" "Total elapsed time"} [ngspice_log 2.0e-06]]
    deck_run [file join $run back] $tran_deck $log
} -body {
    clocks::count [list $root]
} -cleanup {
    removeDirectory run
} -returnCodes error -match glob -result {*back/run.log has transients but no analysis time*}

test clocks-23 {garbled analysis time} -setup {
    set root [makeDirectory run]
    bench_runs $root offset 1 100 32
    deck_run [file join $root spec ripple tt] $tran_deck [timed_log 8x3.6 1.0e-06]
} -body {
    clocks::count [list $root]
} -cleanup {
    removeDirectory run
} -returnCodes error -match glob -result {*ripple/tt/run.log gives the analysis time as '8x3.6'}

test clocks-24 {no offset testbench} -setup {
    set root [makeDirectory run]
    bench_runs $root ripple 1 400 260
    bench_runs [file join $root faults offset_gate run] offset 1 100 32
} -body {
    clocks::weigh [clocks::count [list $root]]
} -cleanup {
    removeDirectory run
} -returnCodes error -result {no offset testbench, so the clocks cannot be weighted by CPU}

test clocks-25 {offset without clocks} -setup {
    set root [makeDirectory run]
    bench_runs $root ripple 1 400 260
    deck_run [file join $root spec offset tt] $ac_deck $ac_log
} -body {
    clocks::weigh [clocks::count [list $root]]
} -cleanup {
    removeDirectory run
} -returnCodes error -match glob -result {offset has 0.0 clocks and 0.7 s of CPU*}

test clocks-26 {offset without CPU} -setup {
    set root [makeDirectory run]
    bench_runs $root offset 1 100 0.0
    bench_runs $root ripple 1 400 260
} -body {
    clocks::weigh [clocks::count [list $root]]
} -cleanup {
    removeDirectory run
} -returnCodes error -match glob -result {offset has 100.0 clocks and 0.0 s of CPU*}

test clocks-27 {script exits non-zero without an offset testbench} -setup {
    set root [makeDirectory run]
    bench_runs $root ripple 1 400 260
} -body {
    list [catch {exec tclsh $script $root} message] $message
} -cleanup {
    removeDirectory run
} -result {1 {clocks: no offset testbench, so the clocks cannot be weighted by CPU}}

test clocks-28 {script exits zero over the budget} -setup {
    set root [makeDirectory run]
    bench_runs $root offset 1 20000 32
    bench_runs $root ripple 1 20000 64
} -body {
    list [catch {exec tclsh $script $root} message] [lindex [split $message \n] end]
} -cleanup {
    removeDirectory run
} -result {0 {counted clocks = 60000 of 32000 (testbenches over 1.3 times offset's CPU a clock count at that ratio)}}

cleanupTests
file delete -force $scratch

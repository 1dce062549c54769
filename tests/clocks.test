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
proc ngspice_log {args} {
    set text "Note: No compatibility mode selected!\n\nCircuit: * run at tt, 1.2 v, 27 c\n"
    foreach length $args {
        append text "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
        append text "Initial Transient Solution\n--------------------------\nvdd 1.2\n\n"
        append text "No. of Data Rows : 13290\n\n  Measurements for Transient Analysis\n\n"
        append text "code_1              =  9.870000e+02\n"
        append text "tran_end_s          =  $length at=  $length\n"
    }
    append text "\nTotal analysis time (seconds) = 83.6\n"
    return $text
}

proc deck_run {folder deck log} {
    write [file join $folder run.sp] $deck
    write [file join $folder run.log] $log
}

set tran_deck "* offset\n.tran 0.2n {nend*tclk}\n.meas tran tran_end_s max time\n.end"
set ac_deck "* cmfb\n.control\nop\nac dec 40 1e3 1e10\nrusage time\n.endc\n.end"
set ac_log "Circuit: * run at tt, 1.2 v, 27 c\nNo. of Data Rows : 1\nNo. of Data Rows : 281\nTotal analysis time (seconds) = 0.7"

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
} -result {cmfb {1 0.0} offset {2 284.0} {ripple (fault ripple_gate)} {1 406.0}}

test clocks-2 {total line of the script} -setup {
    set root [makeDirectory run]
    small_tree $root
} -body {
    lindex [split [string trim [exec tclsh $script $root]] \n] end
} -cleanup {
    removeDirectory run
} -result {simulated clocks = 690 of 32000}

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
} -result {cmfb {2 0.0} offset {2 284.0} {ripple (fault ripple_gate)} {1 406.0}}

test clocks-4 {command run: own decks below it, two transients in one log, summary and Icarus logs skipped} -setup {
    set root [makeDirectory run]
    set run [file join $root spec model tt]
    write [file join $run command.log] "model_code_1 = 512"
    write [file join $run run.log] "core: cpu 2.0 s, wall 2.1 s\nTotal analysis time (seconds) = 60.0"
    write [file join $run icarus run.log] "model: 3 conversions"
    deck_run [file join $run back] "* back\n.control\ntran 0.1n 2000n\ntran 0.1n 400n\n.endc" [ngspice_log 2.0e-06 4.0e-07]
    deck_run [file join $run column] $tran_deck [ngspice_log 3.7e-06]
} -body {
    clocks::count [list $root]
} -cleanup {
    removeDirectory run
} -result {model {1 610.0}}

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

cleanupTests
file delete -force $scratch

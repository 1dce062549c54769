package require tcltest
namespace import ::tcltest::*

set script [file join [file dirname [file normalize [info script]]] .. benches post startup.tcl]

# A startup.dat of first-order rises, one time constant a signal in the testbench's order
# (out_cm, preamp_tail, gain2_tail), 3 us in 5 ns steps.
proc rises {taus} {
    set text ""
    for {set step 0} {$step <= 600} {incr step} {
        set t [expr {$step*5e-9}]
        foreach tau $taus {
            append text [format " %.6e %.6e" $t [expr {1 - exp(-$t/$tau)}]]
        }
        append text \n
    }
    return $text
}

proc run_with {text} {
    set folder [makeDirectory startuprun]
    if {$text ne ""} {
        set handle [open [file join $folder startup.dat] w]
        puts -nonewline $handle $text
        close $handle
    }
    set ::env(SIGNOFF_DIR) $folder
    set result [catch {exec tclsh $::script 2>@1} output]
    removeDirectory startuprun
    return [list $result $output]
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
        return absent
    }
    return $value
}

# True when value lies within 10 ns of the expected time in us.
proc near {value expected} {
    expr {[string is double -strict $value] && abs($value - $expected) < 0.01}
}

# 2% of a first-order rise is reached at tau ln 50: 0.39, 1.17 and 0.78 us.
test startup-1 {each signal under its own name, the slowest as the figure} -body {
    lassign [run_with [rises {0.1e-6 0.3e-6 0.2e-6}]] result output
    list $result [near [figure $output out_cm_settle_us] 0.391] [near [figure $output preamp_tail_settle_us] 1.174] \
        [near [figure $output gain2_tail_settle_us] 0.782] [near [figure $output settle_us] 1.174]
} -result {0 1 1 1 1}
test startup-2 {the slowest signal last} -body {
    lassign [run_with [rises {0.1e-6 0.2e-6 0.3e-6}]] result output
    list $result [near [figure $output settle_us] 1.174] [near [figure $output gain2_tail_settle_us] 1.174]
} -result {0 1 1}
test startup-3 {no waveform file fails} -body {
    run_with ""
} -match glob -result {1 *no waveform*}
test startup-4 {a file of two signals fails} -body {
    run_with [rises {0.1e-6 0.2e-6}]
} -match glob -result {1 *columns*}
test startup-5 {a value that is not a number fails} -body {
    run_with "[rises {0.1e-6 0.3e-6 0.2e-6}] 3.005e-06 1 3.005e-06 nan 3.005e-06 1\n"
} -match glob -result {1 *not a number*}

cleanupTests

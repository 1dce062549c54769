package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. benches post settle.tcl]

# First-order rise with a time constant of 0.2 us, 3 us long, 1 ns points.
proc rise {tau {scale 1.0}} {
    set times {}
    set values {}
    for {set step 0} {$step <= 3000} {incr step} {
        set t [expr {$step*1e-9}]
        lappend times $t
        lappend values [expr {$scale*(1 - exp(-$t/$tau))}]
    }
    return [list $times $values]
}

# 2% of a first-order step is reached at tau ln 50.
test settle-1 {first-order rise} {
    lassign [rise 0.2e-6] times values
    format %.3f [expr {[settle::time $times $values 0.02]*1e6}]
} 0.783
# At 0.4 us the run ends 0.05% short of the step, and the band is taken about
# that final value: tau ln(1/(0.02 + 0.98 exp(-7.5))) = 1.554 us.
test settle-2 {a rise twice as slow settles about twice as late} {
    lassign [rise 0.4e-6] times values
    format %.3f [expr {[settle::time $times $values 0.02]*1e6}]
} 1.555
test settle-3 {a falling signal settles alike} {
    lassign [rise 0.2e-6 -1.0] times values
    format %.3f [expr {[settle::time $times $values 0.02]*1e6}]
} 0.783
test settle-4 {still moving near the end gives the run's end} {
    lassign [rise 2e-6] times values
    format %.3f [expr {[settle::time $times $values 0.02]*1e6}]
} 3.000

proc write_dat {text} {
    set path [makeFile $text startup.dat]
    return $path
}
test settle-5 {wrdata with its repeated time columns} {
    set text ""
    for {set step 0} {$step < 20} {incr step} {
        append text "$step.0 [expr {$step*2}] $step.0 [expr {$step*3}]\n"
    }
    lassign [settle::read_wrdata [write_dat $text] 2] times values
    removeFile startup.dat
    list [lindex $times 5] [lindex $values 0 5] [lindex $values 1 5]
} {5.0 10 15}
test settle-6 {a short row is garbled} -body {
    settle::read_wrdata [write_dat "0 1 0\n1 2 1 2"] 2
} -returnCodes error -match glob -result {*columns*}
test settle-7 {a missing file} -body {
    settle::read_wrdata /nonexistent/startup.dat 2
} -returnCodes error -match glob -result {no waveform*}

cleanupTests

# Settling of start-up waveforms to within a band of their final values.

source [file join [file dirname [info script]] runlog.tcl]

namespace eval settle {}

# Columns of an ngspice wrdata file: the time, then one column a signal. wrdata
# repeats the time before every signal, so only the first time column is kept.
proc settle::read_wrdata {path signals} {
    if {![file readable $path]} {
        error "no waveform file at $path"
    }
    set handle [open $path]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    set columns [expr {2*$signals}]
    set times {}
    set values [lrepeat $signals {}]
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != $columns} {
            error "waveform line has [llength $words] columns, not $columns: $line"
        }
        foreach word $words {
            if {![runlog::finite $word]} {
                error "waveform value $word is not a number"
            }
        }
        lappend times [lindex $words 0]
        for {set index 0} {$index < $signals} {incr index} {
            lset values $index [concat [lindex $values $index] [lindex $words [expr {2*$index + 1}]]]
        }
    }
    if {[llength $times] < 10} {
        error "waveform file $path holds [llength $times] points"
    }
    return [list $times $values]
}

# The time after which the signal stays within fraction of its final value.
# A signal still outside the band in the last fifth of the run has not settled,
# and the run's end is returned.
proc settle::time {times values fraction} {
    set final [lindex $values end]
    set band [expr {abs($final)*$fraction}]
    if {$band == 0} {
        error "final value is 0, so a relative band means nothing"
    }
    set settled [lindex $times 0]
    for {set index [expr {[llength $values] - 1}]} {$index >= 0} {incr index -1} {
        if {abs([lindex $values $index] - $final) > $band} {
            set settled [lindex $times [expr {min($index + 1, [llength $times] - 1)}]]
            break
        }
    }
    set end [lindex $times end]
    if {$settled > [lindex $times 0] + 0.8*($end - [lindex $times 0])} {
        return $end
    }
    return $settled
}

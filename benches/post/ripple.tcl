# Trip shift between the clean and the rippled conversion of one mismatch sample.

source [file join [file dirname [info script]] runlog.tcl]
source [file join [file dirname [info script]] trip.tcl]

# Unrounded shift in LSB, as a magnitude, and the signed shift in mV.
proc ripple_shift {clean rippled lsb_mv} {
    set shift [expr {$rippled - $clean}]
    return [list [expr {abs($shift)/$lsb_mv}] $shift]
}

proc ripple_main {} {
    set figures [runlog::figures [file join [runlog::folder] run.log]]
    lassign [runlog::require $figures zero_count step_mv first_count window_counts lsb_mv] zero step first window lsb
    set trips {}
    foreach index {1 2} {
        lassign [runlog::require $figures code_$index valid_$index] code valid
        lappend trips [trip::offset_mv $code [expr {$valid > 0.6}] $zero $step $first $window]
    }
    lassign [ripple_shift {*}$trips $lsb] shift mv
    puts "trip_clean_mv = [lindex $trips 0]"
    puts "trip_ripple_mv = [lindex $trips 1]"
    puts "trip_shift_mv = $mv"
    puts "code_shift_lsb = $shift"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch ripple_main message]} {
        puts stderr "ripple: $message"
        exit 1
    }
}

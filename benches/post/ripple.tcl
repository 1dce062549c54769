# Trip shift of one mismatch sample under a centred supply ripple and under the counter's droop.

source [file join [file dirname [info script]] runlog.tcl]
source [file join [file dirname [info script]] trip.tcl]

# Unrounded shift in LSB, as a magnitude, and the signed shift in mV.
proc ripple_shift {clean rippled lsb_mv} {
    set shift [expr {$rippled - $clean}]
    return [list [expr {abs($shift)/$lsb_mv}] $shift]
}

# Shifts of the centred and the droop case against the clean trip, in LSB, and the worse of
# the two first: {worse centred droop}.
proc ripple_worse {clean centred droop lsb_mv} {
    set centred_lsb [lindex [ripple_shift $clean $centred $lsb_mv] 0]
    set droop_lsb [lindex [ripple_shift $clean $droop $lsb_mv] 0]
    return [list [expr {max($centred_lsb, $droop_lsb)}] $centred_lsb $droop_lsb]
}

# CONVERSIONS
# 1 clean, 2 centred ripple, 3 droop from the first count.
proc ripple_main {} {
    set figures [runlog::figures [file join [runlog::folder] run.log]]
    lassign [runlog::require $figures zero_count step_mv first_count window_counts lsb_mv] zero step first window lsb
    set trips {}
    foreach index {1 2 3} {
        lassign [runlog::require $figures code_$index valid_$index] code valid
        lappend trips [trip::offset_mv $code [expr {$valid > 0.6}] $zero $step $first $window]
    }
    lassign $trips clean centred droop
    lassign [ripple_worse $clean $centred $droop $lsb] worse centred_lsb droop_lsb
    puts "trip_clean_mv = $clean"
    puts "trip_centred_mv = $centred"
    puts "trip_droop_mv = $droop"
    puts "shift_centred_lsb = $centred_lsb"
    puts "shift_droop_lsb = $droop_lsb"
    puts "code_shift_lsb = $worse"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch ripple_main message]} {
        puts stderr "ripple: $message"
        exit 1
    }
}

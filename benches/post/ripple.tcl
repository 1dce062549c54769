# Trip shift of one mismatch sample under a centred square and under the counter's droop, on vdd and on vss.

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
# 1 clean on its own coarse ramp, only to centre the others. 2 clean, 3 centred on vdd, 4 droop
# on vdd, 5 centred on vss, 6 droop on vss, all on the window and ramp that the bench centred on
# conversion 1's trip, so every shift is taken against 2.
proc ripple_main {} {
    set figures [runlog::figures [file join [runlog::folder] run.log]]
    lassign [runlog::require $figures zero_count step_mv first_count window_counts lsb_mv \
        track_zero_count track_step_mv track_window_counts] \
        zero step first window lsb track_zero track_step track_window
    set trips {}
    foreach index {1 2 3 4 5 6} {
        lassign [runlog::require $figures code_$index valid_$index] code valid
        if {$index > 1} {
            set zero $track_zero
            set step $track_step
            set window $track_window
        }
        lappend trips [trip::offset_mv $code [expr {$valid > 0.6}] $zero $step $first $window]
    }
    lassign $trips centring clean centred droop bounce_centred bounce_droop
    lassign [ripple_worse $clean $centred $droop $lsb] worse centred_lsb droop_lsb
    lassign [ripple_worse $clean $bounce_centred $bounce_droop $lsb] bounce_worse bounce_centred_lsb bounce_droop_lsb
    puts "trip_centring_mv = $centring"
    puts "trip_clean_mv = $clean"
    puts "trip_centred_mv = $centred"
    puts "trip_droop_mv = $droop"
    puts "trip_bounce_centred_mv = $bounce_centred"
    puts "trip_bounce_droop_mv = $bounce_droop"
    puts "shift_centred_lsb = $centred_lsb"
    puts "shift_droop_lsb = $droop_lsb"
    puts "bounce_centred_lsb = $bounce_centred_lsb"
    puts "bounce_droop_lsb = $bounce_droop_lsb"
    puts "code_shift_lsb = $worse"
    puts "bounce_shift_lsb = $bounce_worse"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch ripple_main message]} {
        puts stderr "ripple: $message"
        exit 1
    }
}

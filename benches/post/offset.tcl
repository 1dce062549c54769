# Residual offset of one mismatch sample from the fine-ramp trip.

source [file join [file dirname [info script]] runlog.tcl]
source [file join [file dirname [info script]] trip.tcl]

proc offset_main {} {
    set figures [runlog::figures [file join [runlog::folder] run.log]]
    lassign [runlog::require $figures code_1 valid_1 zero_count step_mv first_count window_counts] \
        code valid zero step first window
    puts "offset_mv = [trip::offset_mv $code [expr {$valid > 0.6}] $zero $step $first $window]"
}

if {[catch offset_main message]} {
    puts stderr "offset: $message"
    exit 1
}

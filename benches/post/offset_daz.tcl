# Residual offset of one mismatch sample in digital auto-zero, from the fine-ramp trips.

source [file join [file dirname [info script]] runlog.tcl]
source [file join [file dirname [info script]] trip.tcl]

namespace eval offset_daz {
    variable pedestal 16
}

# {analog signal digital} residuals in mV. The analog ones are the reference
# and signal trips against the ramp's zero, by the offset testbench's rule.
# The digital one is what the subtraction leaves, (code - 16) fine steps, so
# it is positive for a code above the pedestal. A flagged or invalid
# conversion, or a code that is not signal count - reference count + 16, fails.
proc offset_daz::residuals {code valid flag ref_count sig_count zero step_mv first window} {
    variable pedestal
    foreach value [list $code $ref_count $sig_count] {
        if {![runlog::finite $value]} {
            error "offset_daz: $value is not a number"
        }
    }
    if {!$valid} {
        error "offset_daz: the conversion ended without valid"
    }
    if {$flag} {
        error "offset_daz: the reference decision fell outside its window (flag)"
    }
    set analog [trip::offset_mv $ref_count 1 $zero $step_mv $first $window]
    set signal [trip::offset_mv $sig_count 1 $zero $step_mv $first $window]
    set expected [expr {min(1023, max(0, round($sig_count) - round($ref_count) + $pedestal))}]
    if {round($code) != $expected} {
        error "offset_daz: code [expr {round($code)}] is not the counts' difference $expected"
    }
    return [list $analog $signal [expr {(round($code) - $pedestal)*$step_mv}]]
}

proc offset_daz::main {} {
    set figures [runlog::figures [file join [runlog::folder] run.log]]
    lassign [runlog::require $figures code_1 valid_1 flag_1 ref_count sig_count zero_count step_mv \
        first_count window_counts] code valid flag ref_count sig_count zero step first window
    lassign [offset_daz::residuals $code [expr {$valid > 0.6}] [expr {$flag > 0.6}] \
        $ref_count $sig_count $zero $step $first $window] analog signal digital
    puts "ref_offset_mv = $analog"
    puts "sig_offset_mv = $signal"
    puts "daz_residual_mv = $digital"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch offset_daz::main message]} {
        puts stderr "offset_daz: $message"
        exit 1
    }
}

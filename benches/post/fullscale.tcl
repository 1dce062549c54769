# Code of a full-scale conversion against the same level's code in its window.

source [file join [file dirname [info script]] runlog.tcl]
source [file join [file dirname [info script]] conv.tcl]

namespace eval fullscale {}

# Both conversions must have decided. The difference is signed: positive when
# the full conversion reads higher, which is an early trip.
proc fullscale::compare {code_window valid_window code_full valid_full} {
    foreach value [list $code_window $code_full] {
        if {![runlog::finite $value]} {
            error "code $value is not a number"
        }
    }
    if {!$valid_window || !$valid_full} {
        error "a conversion ended without a decision"
    }
    return [expr {round($code_full) - round($code_window)}]
}

proc fullscale::main {} {
    set figures [runlog::figures [file join [runlog::folder] run.log]]
    lassign [runlog::require $figures level_lsb code_window valid_window code_full valid_full] \
        level code_window valid_window code_full valid_full
    set shift [fullscale::compare $code_window [expr {$valid_window > 0.6}] $code_full [expr {$valid_full > 0.6}]]
    set ideal [expr {[conv::ideal $level] - $::conv::delay_count}]
    puts "ideal_after_delay = $ideal"
    puts "full_error_lsb = [expr {round($code_full) - $ideal}]"
    puts "full_shift_lsb = $shift"
    puts "code_diff_lsb = [expr {abs($shift)}]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch fullscale::main message]} {
        puts stderr "fullscale: $message"
        exit 1
    }
}

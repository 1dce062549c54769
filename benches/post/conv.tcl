# Codes of the conversion testbench against the ideal codes.

source [file join [file dirname [info script]] runlog.tcl]

namespace eval conv {
    # Fixed delay count, measured once at tt and used at every corner. The conv
    # run at tt on the extracted lc_core (signoff sim signoff/liftcolumn.toml conv
    # --corner tt) read 972, 511 and 51 against ideal codes of 975, 515 and 55, a
    # latency of 3.7 counts on average.
    variable delay_count 4
    variable tolerance 2
}

# The ideal code of a pixel level L LSB below its reset level. Step s of the
# ramp sits 1008 - s LSB below rampn and is counted as 1023 - s, so the first
# step at or above the level is ceil(1008 - L). The last step lies 15 LSB above
# rampn, so a pixel up to 15 LSB above its reset level still converts.
proc conv::ideal {level} {
    if {![runlog::finite $level] || $level <= -15 || $level > 1008} {
        error "pixel level $level is outside the ramp"
    }
    return [expr {1023 - int(ceil(1008.0 - $level))}]
}

# Worst code error over the levels, and the levels within the tolerance.
# A conversion that ends without valid counts as a miss of the full scale.
proc conv::judge {levels codes valids delay} {
    variable tolerance
    if {[llength $levels] != [llength $codes] || [llength $codes] != [llength $valids] || ![llength $levels]} {
        error "levels, codes and valid flags do not pair up"
    }
    set worst 0
    set good 0
    foreach level $levels code $codes valid $valids {
        set error [expr {abs(round($code) - ([conv::ideal $level] - $delay))}]
        if {!$valid} {
            set error 1024
        }
        if {$error <= $tolerance} {
            incr good
        }
        set worst [expr {max($worst, $error)}]
    }
    return [list $good $worst]
}

proc conv::main {} {
    variable delay_count
    set figures [runlog::figures [file join [runlog::folder] run.log]]
    set levels [runlog::require $figures level_1 level_2 level_3]
    set codes [runlog::require $figures code_1 code_2 code_3]
    set valids {}
    foreach value [runlog::require $figures valid_1 valid_2 valid_3] {
        lappend valids [expr {$value > 0.6}]
    }
    lassign [conv::judge $levels $codes $valids $delay_count] good worst
    set index 0
    foreach level $levels {
        puts "ideal_[incr index] = [conv::ideal $level]"
    }
    puts "levels_ok = $good"
    puts "code_err_lsb = $worst"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch conv::main message]} {
        puts stderr "conv: $message"
        exit 1
    }
}

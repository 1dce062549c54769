# Codes of the conversion testbench against the ideal codes.

source [file join [file dirname [info script]] runlog.tcl]

namespace eval conv {
    # Fixed delay count of the base mode, measured once at tt and used at every
    # corner. The conv run at tt on the extracted lc_core (signoff sim
    # signoff/liftcolumn.toml conv --corner tt) read 972, 511 and 51 against ideal
    # codes of 975, 515 and 55, a latency of 3.7 counts on average.
    variable delay_count 4
    variable tolerance 2
    variable pedestal 16
}

# The ideal base code of a pixel level L LSB below its reset level. The ramp's
# last step lies `last` LSB above rampn, and step s sits 1023 - last - s LSB
# below rampn and is counted as 1023 - s, so the first step at or above the
# level is ceil(1023 - last - L). A pixel up to `last` LSB above its reset
# level still converts. The base testbenches use last 15.
proc conv::ideal {level {last 15}} {
    if {![runlog::finite $last] || $last != round($last) || $last < 1 || $last > 1023} {
        error "ramp's last step $last is not a count"
    }
    set last [expr {int(round($last))}]
    if {![runlog::finite $level] || $level <= -$last || $level > 1023 - $last} {
        error "pixel level $level is outside the ramp"
    }
    return [expr {1023 - int(ceil(1023.0 - $last - $level))}]
}

# The ideal code in digital auto-zero: the subtraction with no offset or delay,
# the level's base code less the dark level's, plus the pedestal, saturated as
# the register saturates.
proc conv::ideal_daz {level last} {
    variable pedestal
    set code [expr {[conv::ideal $level $last] - [conv::ideal 0 $last] + $pedestal}]
    return [expr {min(1023, max(0, $code))}]
}

# The ideal code of one conversion in its own mode. Base codes carry the fixed
# delay count. In digital auto-zero the reference conversion takes it off.
proc conv::target {level last daz delay} {
    if {$daz} {
        return [conv::ideal_daz $level $last]
    }
    return [expr {[conv::ideal $level $last] - $delay}]
}

# Worst code error over the levels, and the levels within the tolerance.
# A conversion that ends without valid, or with the flag of a reference decision
# outside its window, counts as a miss of the full scale. Flags and modes default
# to base conversions with no flag.
proc conv::judge {levels codes valids delay {flags {}} {modes {}} {last 15}} {
    variable tolerance
    set count [llength $levels]
    if {$flags eq ""} {
        set flags [lrepeat $count 0]
    }
    if {$modes eq ""} {
        set modes [lrepeat $count 0]
    }
    if {!$count || [llength $codes] != $count || [llength $valids] != $count ||
        [llength $flags] != $count || [llength $modes] != $count} {
        error "levels, codes, valid flags and modes do not pair up"
    }
    set worst 0
    set good 0
    foreach level $levels code $codes valid $valids flag $flags daz $modes {
        set error [expr {abs(round($code) - [conv::target $level $last $daz $delay])}]
        if {!$valid || $flag} {
            set error 1024
        }
        if {$error <= $tolerance} {
            incr good
        }
        set worst [expr {max($worst, $error)}]
    }
    return [list $good $worst]
}

# A conversion's mode as the deck prints it, 0 for base and 1 for digital auto-zero.
proc conv::mode {value} {
    if {$value != 0 && $value != 1} {
        error "conversion mode $value is neither 0 nor 1"
    }
    return [expr {int($value)}]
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
    set modes {}
    foreach value [runlog::require $figures daz_1 daz_2 daz_3] {
        lappend modes [conv::mode $value]
    }
    set flags {}
    foreach value [runlog::require $figures flag_1 flag_2 flag_3] {
        lappend flags [expr {$value > 0.6}]
    }
    set last [runlog::require $figures last_step]

    lassign [conv::judge $levels $codes $valids $delay_count $flags $modes $last] good worst
    set index 0
    foreach level $levels daz $modes {
        puts "ideal_[incr index] = [expr {$daz ? [conv::ideal_daz $level $last] : [conv::ideal $level $last]}]"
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

# Reference trip of a dark pixel in digital auto-zero against the reference window's ends.

source [file join [file dirname [info script]] runlog.tcl]

namespace eval refwin {
    variable pedestal 16
}

proc refwin::whole {name value} {
    if {![runlog::finite $value] || abs($value - round($value)) > 0.01} {
        error "refwin: $name $value is not a whole count"
    }
    return [expr {int(round($value))}]
}

# Distances in counts from the reference trip to the window's first and last
# counts, the second negative for a trip in the held tail. clock counts the
# clocks from the window's first count to the decision, and count is the one
# read from the counter, which must agree: first - clock inside the window,
# the last count held after it.
proc refwin::distances {count clock first length} {
    set count [refwin::whole "trip count" $count]
    set clock [refwin::whole "trip clock" $clock]
    set first [refwin::whole "window's first count" $first]
    set length [refwin::whole "window length" $length]
    if {$length < 1 || $first - $length + 1 < 0} {
        error "refwin: window of $length counts from $first runs past count 0"
    }
    if {$clock < 0} {
        error "refwin: decision $clock clocks before the window"
    }
    set expected [expr {$clock < $length ? $first - $clock : $first - $length + 1}]
    if {$count != $expected} {
        error "refwin: count $count read at clock $clock of the window, where the counter shows $expected"
    }
    return [list $clock [expr {$length - 1 - $clock}]]
}

# The register flags a reference decision on the window's first count or in the
# tail. A flag that disagrees with the trip's clock means a misread trip.
proc refwin::check_flag {flag clock length} {
    set outside [expr {$clock == 0 || $clock >= $length}]
    if {$flag != $outside} {
        error "refwin: flag $flag for a decision at clock $clock of a $length-count window"
    }
}

# Error of the dark code against the pedestal; a conversion without valid misses.
proc refwin::dark_error {code valid} {
    variable pedestal
    if {![runlog::finite $code]} {
        error "refwin: code $code is not a number"
    }
    if {!$valid} {
        return 1024
    }
    return [expr {abs(round($code) - $pedestal)}]
}

proc refwin::main {} {
    set figures [runlog::figures [file join [runlog::folder] run.log]]
    lassign [runlog::require $figures ref_count ref_clock ref_first_count ref_len_counts \
        code_1 valid_1 flag_1 last_step] count clock first length code valid flag last
    set valid [expr {$valid > 0.6}]
    set flag [expr {$flag > 0.6}]
    lassign [refwin::distances $count $clock $first $length] to_first to_last
    refwin::check_flag $flag $to_first $length
    puts "ref_past_zero = [expr {[refwin::whole "last step" $last] - round($count)}]"
    puts "ref_to_first = $to_first"
    puts "ref_to_last = $to_last"
    puts "ref_flagged = $flag"
    puts "dark_code_err_lsb = [refwin::dark_error $code $valid]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch refwin::main message]} {
        puts stderr "refwin: $message"
        exit 1
    }
}

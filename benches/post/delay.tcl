package require Tcl 8.6

namespace eval delay {
    variable nominal_file benches/post/delay_nominal.txt
}

# Reads the staircase run. One sample a line, either "time ramp o2p o2n" or the six columns
# that wrdata writes for the vectors ramp, o2p and o2n ("time ramp time o2p time o2n"), in
# seconds and volts. The ramp column carries the level that the trip record refers to.
# Blank lines and lines starting with * or # are skipped. Returns a list of {time ramp o2p-o2n}.
proc delay::read_wave {path} {
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set samples {}
    set number 0
    set last_time {}
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] in {* #}} continue
        set fields [regexp -all -inline {\S+} $line]
        foreach field $fields {
            if {![string is double -strict $field]} {
                error "$path:$number: not a number: $field"
            }
        }
        switch [llength $fields] {
            4 {lassign $fields time ramp plus minus}
            6 {
                lassign $fields time ramp time_plus plus time_minus minus
                set tolerance [expr {1e-15 + 1e-9 * abs($time)}]
                if {abs($time_plus - $time) > $tolerance || abs($time_minus - $time) > $tolerance} {
                    error "$path:$number: time columns disagree"
                }
            }
            default {error "$path:$number: expected 4 or 6 columns, found [llength $fields]"}
        }
        if {$last_time ne "" && $time <= $last_time} {
            error "$path:$number: time does not increase"
        }
        set last_time $time
        lappend samples [list $time $ramp [expr {$plus - $minus}]]
    }
    if {[llength $samples] < 3} {
        error "$path: fewer than 3 samples"
    }
    return $samples
}

# Reads one "name = value" line from a small record, such as "trip = 0.3512" (the ramp
# level at which this sample's o2p - o2n crossed zero on the slow ramp, in the ramp
# column's unit) or "nominal_ns = 9.6".
proc delay::read_value {path name} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> key value] && $key eq $name} {
            if {![string is double -strict $value]} {
                error "$path: $name is not a number: $value"
            }
            return $value
        }
    }
    error "$path: no line \"$name = value\""
}

# Finds the staircase's rising steps and returns their midpoints as {time level}, in time
# order. A step is a run of sample intervals rising faster than a tenth of the steepest one.
# Its midpoint level lies halfway between the settled levels on either side, taken where the
# next step starts. The midpoints of the risers lie on the same line as the midpoints of the
# treads, so this is the line of the staircase. Steps that touch either end are dropped.
proc delay::riser_midpoints {samples} {
    set count [llength $samples]
    set steepest 0.0
    set slopes {}
    for {set i 0} {$i < $count - 1} {incr i} {
        lassign [lindex $samples $i] t0 r0
        lassign [lindex $samples $i+1] t1 r1
        set slope [expr {($r1 - $r0) / ($t1 - $t0)}]
        lappend slopes $slope
        if {$slope > $steepest} {set steepest $slope}
    }
    if {$steepest <= 0} {
        error "the ramp never rises"
    }

    set starts {}
    set rising 0
    for {set i 0} {$i < $count - 1} {incr i} {
        set now [expr {[lindex $slopes $i] > 0.1 * $steepest}]
        if {$now && !$rising} {lappend starts $i}
        set rising $now
    }
    if {[lindex $starts 0] == 0} {
        set starts [lrange $starts 1 end]
    }

    set midpoints {}
    for {set k 0} {$k < [llength $starts] - 1} {incr k} {
        set first [lindex $starts $k]
        set next [lindex $starts $k+1]
        set below [lindex $samples $first 1]
        set above [lindex $samples $next 1]
        if {$above <= $below} {
            error "the staircase falls between [lindex $samples $first 0] and [lindex $samples $next 0] s"
        }
        set middle [expr {0.5 * ($below + $above)}]
        for {set i $first} {$i < $next} {incr i} {
            lassign [lindex $samples $i] t0 r0
            lassign [lindex $samples $i+1] t1 r1
            if {$r0 < $middle && $r1 >= $middle} {
                lappend midpoints [list [expr {$t0 + ($middle - $r0) / ($r1 - $r0) * ($t1 - $t0)}] $middle]
                break
            }
        }
    }
    if {[llength $midpoints] < 2} {
        error "fewer than two complete steps in the ramp"
    }
    return $midpoints
}

# Time at which the line through the step midpoints reaches the trip level.
proc delay::line_time {midpoints trip} {
    for {set k 0} {$k < [llength $midpoints] - 1} {incr k} {
        lassign [lindex $midpoints $k] t0 m0
        lassign [lindex $midpoints $k+1] t1 m1
        if {$trip >= $m0 && $trip <= $m1} {
            return [expr {$t0 + ($trip - $m0) / ($m1 - $m0) * ($t1 - $t0)}]
        }
    }
    error "trip level $trip lies outside the staircase's step midpoints"
}

# First upward zero crossing of o2p - o2n. The difference must start negative, because the
# staircase starts below the trip; a positive start means swapped outputs.
proc delay::zero_crossing {samples} {
    lassign [lindex $samples 0] t0 r0 d0
    if {$d0 >= 0} {
        error "o2p - o2n starts at $d0 V, not below zero"
    }
    for {set i 0} {$i < [llength $samples] - 1} {incr i} {
        lassign [lindex $samples $i] t0 r0 d0
        lassign [lindex $samples $i+1] t1 r1 d1
        if {$d0 < 0 && $d1 >= 0} {
            return [expr {$t0 - $d0 / ($d1 - $d0) * ($t1 - $t0)}]
        }
    }
    error "o2p - o2n never crosses zero upward"
}

# Delay in seconds from the staircase line reaching the trip level to the zero crossing.
proc delay::measure {samples trip} {
    set start [line_time [riser_midpoints $samples] $trip]
    return [expr {[zero_crossing $samples] - $start}]
}

proc delay::main {arguments} {
    variable nominal_file
    if {[llength $arguments] > 1} {
        error "usage: tclsh benches/post/delay.tcl ?nominal_ns?"
    }
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }
    set folder $::env(SIGNOFF_DIR)

    set samples [read_wave [file join $folder delay_wave.txt]]
    set trip [read_value [file join $folder delay_trip.txt] trip]
    set delay_ns [expr {[measure $samples $trip] * 1e9}]
    puts [format "delay_ns = %.4f" $delay_ns]

    # The nominal is printed delay_ns at typical without mismatch. Until it is recorded the
    # deviation cannot be formed, and the run fails.
    if {[llength $arguments] == 1} {
        set nominal [lindex $arguments 0]
        if {![string is double -strict $nominal]} {
            error "nominal delay is not a number: $nominal"
        }
    } else {
        set nominal [read_value $nominal_file nominal_ns]
    }
    puts [format "delay_dev_ns = %.4f" [expr {$delay_ns - $nominal}]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {delay::main $::argv} message]} {
        puts stderr "delay: $message"
        exit 1
    }
}

# Trip points on a staircase ramp that steps with the column counter.

source [file join [file dirname [info script]] runlog.tcl]

namespace eval trip {}

# The ramp at the stored count against its ideal, in mV. The ramp reaches its
# ideal at count zero and rises step_mv for each count below it. A trip at the
# window's first count, or no decision, lies outside the ramp and is an error.
proc trip::offset_mv {code valid zero step_mv first window} {
    foreach value [list $code $zero $step_mv $first $window] {
        if {![runlog::finite $value]} {
            error "trip: $value is not a number"
        }
    }
    set count [expr {round($code)}]
    if {!$valid} {
        error "trip: no decision was stored"
    }
    if {$count >= $first || $count <= $first - $window} {
        error "trip: count $count lies at or outside the ramp's ends ($first, [expr {$first - $window}])"
    }
    return [expr {($zero - $count) * $step_mv}]
}

# CPU time of every ngspice run under a sign-off output folder, summed by testbench.

# Every analysis time that ngspice printed in one log, in seconds
proc analysis_times {log} {
    if {![file isfile $log] || [catch {open $log} handle]} {
        error "cannot read $log"
    }
    set text [read $handle]
    close $handle
    set times {}
    foreach {- value} [regexp -all -inline -line {Total analysis time \(seconds\) =[ \t]*(\S*)} $text] {
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value] || $value < 0} {
            error "$log gives the analysis time as '$value'"
        }
        lappend times $value
    }
    return $times
}

# {bench {runs seconds longest}} from the run.log files below folder/spec. A
# run.log without ngspice's analysis time is an error, because the run did not end.
proc cputime_by_bench {folder} {
    set logs [glob -nocomplain -directory [file join $folder spec] */*/run.log]
    if {![llength $logs]} {
        error "no run logs under [file join $folder spec]"
    }
    set totals {}
    foreach log [lsort $logs] {
        set bench [file tail [file dirname [file dirname $log]]]
        set times [analysis_times $log]
        if {![llength $times]} {
            error "$log has no analysis time"
        }
        set seconds [tcl::mathop::+ 0.0 {*}$times]
        if {![dict exists $totals $bench]} {
            dict set totals $bench {0 0.0 0.0}
        }
        lassign [dict get $totals $bench] runs sum longest
        dict set totals $bench [list [incr runs] [expr {$sum + $seconds}] [expr {max($longest, $seconds)}]]
    }
    return $totals
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        set totals [cputime_by_bench [lindex $argv 0]]
        set all 0.0
        puts [format "%-16s %5s %10s %10s" bench runs cpu_s longest_s]
        dict for {bench row} $totals {
            lassign $row runs sum longest
            puts [format "%-16s %5d %10.0f %10.0f" $bench $runs $sum $longest]
            set all [expr {$all + $sum}]
        }
        puts [format "%-16s %5s %10.0f" total "" $all]
    } message]} {
        puts stderr "cputime: $message"
        exit 1
    }
}

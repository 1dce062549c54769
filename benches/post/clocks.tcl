source [file join [file dirname [file normalize [info script]]] cputime.tcl]

namespace eval clocks {
    variable period 10e-9
    variable budget 32000
    variable reference offset
    variable limit 1.3                  ;# ratio to the reference above which clocks are weighted
}

proc clocks::read_text {path} {
    if {![file isfile $path] || [catch {open $path} handle]} {
        error "cannot read $path"
    }
    set text [read $handle]
    close $handle
    return $text
}

# ONE NGSPICE LOG
# Every transient deck carries ".meas tran tran_end_s max time", which ngspice evaluates
# on the time points it simulated after each transient. ngspice prints "Initial Transient
# Solution" as each transient starts (not under uic), so a start without a length is a
# transient that stopped early or a deck without the measure.
proc clocks::lengths {log {deck ""}} {
    set text [clocks::read_text $log]
    set lengths {}
    foreach {- value} [regexp -all -inline -line {^\s*tran_end_s\s*=\s*(\S*)} $text] {
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value] || $value <= 0} {
            error "$log gives the transient's length as '$value'"
        }
        lappend lengths $value
    }
    set starts [regexp -all -line {^Initial Transient Solution} $text]
    set declared [expr {$deck ne "" && [clocks::has_transient $deck]}]
    if {$starts > [llength $lengths] || ($declared && ![llength $lengths])} {
        error "$log lacks tran_end_s: [expr {max($starts, 1)}] transients, [llength $lengths] lengths"
    }
    return $lengths
}

# ngspice's own log, told from other tools' logs by its banner
proc clocks::is_ngspice {log} {
    return [regexp -line {^Circuit: } [clocks::read_text $log]]
}

proc clocks::has_transient {deck} {
    return [regexp -nocase -line {^\s*\.?tran\s} [clocks::read_text $deck]]
}

proc clocks::files_below {folder pattern} {
    set found [glob -nocomplain -types f -directory $folder $pattern]
    foreach child [glob -nocomplain -types d -directory $folder *] {
        lappend found {*}[clocks::files_below $child $pattern]
    }
    return [lsort $found]
}

# ONE RUN
# A deck run holds run.sp and run.log. A command run (model, logic, flow) holds command.log
# and writes any ngspice decks and logs of its own in folders below.
proc clocks::run_clocks {folder} {
    variable period
    set deck [file join $folder run.sp]
    if {[file exists $deck]} {
        set log [file join $folder run.log]
        if {![file isfile $log] || ![clocks::is_ngspice $log]} {
            error "$folder has run.sp but no ngspice log in run.log"
        }
    } elseif {![file exists [file join $folder command.log]]} {
        error "$folder holds neither run.sp nor command.log"
    }

    # A deck with a transient must have its ngspice log beside it, so that a command that
    # names its logs otherwise fails here rather than counting zero.
    foreach deck [clocks::files_below $folder *.sp] {
        set log [file rootname $deck].log
        if {[clocks::has_transient $deck] && (![file isfile $log] || ![clocks::is_ngspice $log])} {
            error "$deck runs a transient, but [file tail $log] beside it is no ngspice log"
        }
    }

    # clocks and CPU from the same ngspice logs
    set seconds 0.0
    set cpu 0.0
    foreach log [clocks::files_below $folder *.log] {
        if {![clocks::is_ngspice $log]} continue
        set deck [file rootname $log].sp
        if {![file exists $deck]} {
            set deck ""
        }
        set lengths [clocks::lengths $log $deck]
        set times [analysis_times $log]
        if {[llength $lengths] && ![llength $times]} {
            error "$log has transients but no analysis time, so the run did not end"
        }
        set seconds [tcl::mathop::+ $seconds {*}$lengths]
        set cpu [tcl::mathop::+ $cpu {*}$times]
    }
    return [list [expr {$seconds / $period}] $cpu]
}

# ONE OUTPUT FOLDER
# Rows under spec/BENCH/RUN, and every planted fault's rerun under faults/NAME/run/spec.
proc clocks::add_runs {totalsName spec label} {
    upvar 1 $totalsName totals
    set runs [glob -nocomplain -types d -directory $spec */*]
    foreach run [lsort $runs] {
        set key [file tail [file dirname $run]]$label
        if {![dict exists $totals $key]} {
            dict set totals $key {0 0.0 0.0}
        }
        lassign [dict get $totals $key] count sum cpu
        lassign [clocks::run_clocks $run] clocks seconds
        dict set totals $key [list [incr count] [expr {$sum + $clocks}] [expr {$cpu + $seconds}]]
    }
    return [llength $runs]
}

# {bench {runs clocks cpu_s}} over the folders, with a fault's rerun as "bench (fault NAME)"
proc clocks::count {folders} {
    set totals {}
    set seen {}
    foreach folder $folders {
        set folder [file normalize $folder]
        if {$folder in $seen} {
            error "$folder is given twice"
        }
        lappend seen $folder
        if {![file isdirectory $folder]} {
            error "no folder $folder"
        }
        set spec [file join $folder spec]
        if {![file isdirectory $spec] || ![clocks::add_runs totals $spec ""]} {
            error "no runs under $spec"
        }
        foreach rerun [lsort [glob -nocomplain -types d -directory [file join $folder faults] */run]] {
            set spec [file join $rerun spec]
            if {[file isdirectory $spec]} {
                clocks::add_runs totals $spec " (fault [file tail [file dirname $rerun]])"
            }
        }
    }
    dict for {key row} $totals {
        lassign $row runs sum cpu
        dict set totals $key [list $runs [format %.1f $sum] [format %.1f $cpu]]
    }
    return $totals
}

# WEIGHTED COUNT
# {bench {runs clocks cpu_s s_per_clock ratio counted}} from the count, ratio to the
# reference testbench's CPU a clock. A testbench without clocks has "-" for both figures.
proc clocks::weigh {totals} {
    variable reference
    variable limit
    if {![dict exists $totals $reference]} {
        error "no $reference testbench, so the clocks cannot be weighted by CPU"
    }
    lassign [dict get $totals $reference] - clocks cpu
    if {$clocks <= 0 || $cpu <= 0} {
        error "$reference has $clocks clocks and $cpu s of CPU, so the clocks cannot be weighted by CPU"
    }
    set base [expr {double($cpu) / $clocks}]

    set rows {}
    dict for {bench row} $totals {
        lassign $row runs clocks cpu
        if {$clocks <= 0} {
            dict set rows $bench [list $runs $clocks $cpu - - $clocks]
            continue
        }
        set each [expr {double($cpu) / $clocks}]
        set ratio [expr {$each / $base}]
        # A testbench at exactly the limit can come out just above it after rounding, so the
        # comparison allows a relative 1e-9 and such a testbench counts as is.
        set counted $clocks
        if {$ratio > $limit * (1 + 1e-9)} {
            set counted [expr {$clocks * $ratio}]
        }
        dict set rows $bench [list $runs $clocks $cpu $each $ratio $counted]
    }
    return $rows
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        if {![llength $argv]} {
            error "usage: tclsh clocks.tcl FOLDER ..."
        }
        set rows [clocks::weigh [clocks::count $argv]]
        set all 0.0
        set weighted 0.0
        puts [format "%-32s %5s %8s %8s %11s %6s %8s" bench runs clocks cpu_s s_per_clock ratio counted]
        dict for {bench row} $rows {
            lassign $row runs clocks cpu each ratio counted
            if {$ratio ne "-"} {
                set each [format %.3f $each]
                set ratio [format %.2f $ratio]
            }
            puts [format "%-32s %5d %8.0f %8.0f %11s %6s %8.0f" $bench $runs $clocks $cpu $each $ratio $counted]
            set all [expr {$all + $clocks}]
            set weighted [expr {$weighted + $counted}]
        }
        puts [format "simulated clocks = %.0f of %d" $all $clocks::budget]
        puts [format "counted clocks = %.0f of %d (testbenches over %.1f times %s's CPU a clock count at that ratio)" \
            $weighted $clocks::budget $clocks::limit $clocks::reference]
    } message]} {
        puts stderr "clocks: $message"
        exit 1
    }
}

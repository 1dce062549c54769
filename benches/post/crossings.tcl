# Writes the crossings record from the logs of make crossings.

source [file join [file dirname [info script]] conv.tcl]

namespace eval crossings {
    variable benches {conv blk_core blk_back blk_leak}
}

# CORNERS
# Every [[corner]] of a configuration and of the files it includes, as
# name -> {process vdd temp}.
proc crossings::corners {path} {
    if {![file readable $path]} {
        error "no configuration at $path"
    }
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle

    set found {}
    set inside 0
    foreach line $lines {
        set line [string trim $line]
        if {[regexp {^include\s*=\s*"([^"]+)"} $line -> included]} {
            set found [dict merge $found [corners $included]]
        } elseif {[string index $line 0] eq "\["} {
            set inside [expr {$line eq {[[corner]]}}]
            set current {}
        } elseif {$inside && [regexp {^(name|process|vdd|temp)\s*=\s*"?([^"\s]+)"?} $line -> key value]} {
            dict set current $key $value
            if {[dict size $current] == 4} {
                dict set found [dict get $current name] \
                    [list [dict get $current process] [dict get $current vdd] [dict get $current temp]]
                set inside 0
            }
        }
    }
    return $found
}

# The corner, process, supply and temperature of a run label such as
# "ss_cold temp=85.0 vdd=1.08 vddd=1.08".
proc crossings::conditions {corners label} {
    set name [lindex $label 0]
    if {![dict exists $corners $name]} {
        error "corner $name is in no configuration"
    }
    lassign [dict get $corners $name] process vdd temp
    foreach change [lrange $label 1 end] {
        regexp {^vdd=(.+)$} $change -> vdd
        regexp {^temp=(.+)$} $change -> temp
    }
    return [list $name $process [format %g $vdd] [format %g $temp]]
}

# LOGS
# A log is the output of one signoff sim after a first line "$ COMMAND", which
# the make target writes. Returns a dict of command, netlist and runs, a list of
# {bench label figures fault}. A run that stopped has a fault and no figures.
proc crossings::read_log {path} {
    variable benches
    if {![file readable $path]} {
        error "no log at $path"
    }
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle

    if {![regexp {^\$ (signoff sim .+)$} [lindex $lines 0] -> command]} {
        error "$path: the first line does not name the command"
    }
    set netlist {}
    set runs {}
    foreach line [lrange $lines 1 end] {
        if {[regexp {^Not a sign-off\. (.+); runs in } $line -> netlist]} continue
        if {![regexp {^(\S+) ([^:]+): (.*)$} $line -> bench label text]} continue
        if {$bench ni $benches} continue

        # A name printed twice shows as "low..high", which is taken only when both agree.
        regsub { and \d+ more$} $text {} text
        set figures {}
        foreach word [split $text ,] {
            if {![regexp {^\s*([A-Za-z_]\w*)=(\S+)\s*$} $word -> name value]} continue
            if {[regexp {^(\S+)\.\.(\S+)$} $value -> low high] && $low eq $high} {
                set value $low
            }
            if {[runlog::finite $value]} {
                dict set figures $name $value
            }
        }
        if {[dict size $figures]} {
            lappend runs [list $bench $label $figures {}]
        } else {
            lappend runs [list $bench $label {} $text]
        }
    }
    if {$netlist eq ""} {
        error "$path: no line names the netlists, so signoff did not finish"
    }
    if {![llength $runs]} {
        error "$path: no run of $benches"
    }
    return [dict create command $command netlist $netlist runs $runs]
}

# FIGURES
# Runs are found by bench and by corner, supply and temperature, so that a block
# run without the digital supply still meets its conv run.
proc crossings::find {runs bench point} {
    foreach run $runs {
        if {[lindex $run 0] eq $bench && [lindex $run 1] eq $point} {
            return $run
        }
    }
    error "no run of $bench at [join $point {, }]"
}

proc crossings::figure {run name} {
    set figures [lindex $run 2]
    if {![dict exists $figures $name]} {
        error "[lindex $run 0] at [lindex $run 1 0] printed no $name"
    }
    return [dict get $figures $name]
}

# Largest magnitude over the figures whose names match the pattern.
proc crossings::worst {run pattern} {
    set values [dict values [dict filter [lindex $run 2] key $pattern]]
    if {![llength $values]} {
        error "[lindex $run 0] at [lindex $run 1 0] printed no $pattern"
    }
    return [tcl::mathfunc::max {*}[lmap value $values {expr {abs($value)}}]]
}

# TABLE ROWS
# One row a conv run. The target code is the ideal less the fixed delay count,
# and a level more than the conv tolerance from it is a miss. A run that stopped
# is shown as stopped.
proc crossings::row {runs point} {
    set cells [list "[lindex $point 1], [lindex $point 2] V, [lindex $point 3] C"]

    set conv [find $runs conv $point]
    if {[lindex $conv 3] ne ""} {
        lappend cells stopped stopped
    } else {
        set codes {}
        set worst 0
        foreach index {1 2 3} {
            set code [expr {round([figure $conv code_$index])}]
            set valid [expr {[figure $conv valid_$index] > 0.6}]
            set target [expr {[conv::ideal [figure $conv level_$index]] - $conv::delay_count}]
            set worst [expr {max($worst, $valid ? abs($code - $target) : 1024)}]
            lappend codes [expr {$valid ? "$code ($target)" : "none ($target)"}]
        }
        lappend cells [join $codes ", "] "[expr {$worst <= $conv::tolerance ? "converts" : "miss"}], $worst LSB"
    }

    set core [find $runs blk_core $point]
    if {[lindex $core 3] ne ""} {
        lappend cells stopped stopped stopped
    } else {
        lappend cells [format %.1f [figure $core a1]] [format %.1f [figure $core g]] [format %.1f [figure $core tau1_ns]]
    }

    set back [find $runs blk_back $point]
    if {[lindex $back 3] ne ""} {
        lappend cells stopped stopped
    } else {
        lappend cells [format %.2f [figure $back a2]] [format %.1f [figure $back tau2_ns]]
    }

    set leak [find $runs blk_leak $point]
    if {[lindex $leak 3] ne ""} {
        lappend cells stopped
    } else {
        lappend cells [format "%.1f, %.1f, %.1f" [worst $leak leak_in\[pn\]_*] [worst $leak leak_in2\[pn\]_*] [worst $leak leak_o2\[pn\]_*]]
    }

    set sources [lsort -unique [lmap run [list $conv $core $back $leak] {lindex $run 4}]]
    set views [lsort -unique [lmap source $sources {lindex $source 0}]]
    lappend cells "[join $views {, }]: [join [lmap source $sources {lindex $source 1}] {, }]"
    return $cells
}

proc crossings::table {header rows} {
    set text ".. list-table::\n   :header-rows: 1\n"
    foreach row [linsert $rows 0 $header] {
        append text "\n"
        set mark "*"
        foreach cell $row {
            append text "   $mark - $cell\n"
            set mark " "
        }
    }
    return $text
}

# The netlist of a log's runs. signoff lists the cells it took from their
# schematics (the first five by name), and lc_core has a layout in the
# configuration, so lc_core is extracted unless the list names it or the
# command asked for schematics.
proc crossings::view {command netlist} {
    if {[regexp {(^|\s)--schematic(\s|$)} $command]} {
        return schematic
    }
    if {![regexp {^Schematic of (.+)$} $netlist -> cells]} {
        error "unread netlist line: $netlist"
    }
    regsub { and \d+ more$} $cells {} cells
    set names [lmap cell [split $cells ,] {string trim $cell}]
    if {"lc_core" in $names} {
        return schematic
    }
    return extracted
}

# RECORD
# Returns the note and the list of runs that stopped.
proc crossings::record {config logs} {
    set corners [corners $config]
    set runs {}
    set points {}
    set sources {}
    set stops {}
    set views {}
    foreach log $logs {
        set parsed [read_log $log]
        set netlist [dict get $parsed netlist]
        set view [view [dict get $parsed command] $netlist]
        lappend views $view
        foreach run [dict get $parsed runs] {
            lassign $run bench label figures fault
            set point [conditions $corners $label]
            lappend runs [list $bench $point $figures $fault "$view [file tail $log]"]
            if {$bench eq "conv" && $point ni $points} {
                lappend points $point
            }
            if {$fault ne ""} {
                lappend stops "$bench at [lindex $point 1], [lindex $point 2] V, [lindex $point 3] C: $fault"
            }
        }
        set when [clock format [file mtime $log] -format "%Y-%m-%d %H:%M" -gmt 1]
        lappend sources "- [file tail $log], written $when UTC. $netlist.\n  ``[dict get $parsed command]``"
    }
    if {![llength $points]} {
        error "no conv run in [join $logs {, }]"
    }
    set rows [lmap point $points {row $runs $point}]

    set header {Corner "Codes (target)" Conversion A1 G "tau1 (ns)" A2 "tau2 (ns)" "Leakage in, in2, o2 (pA)" Source}
    set origin [switch -- [lsort -unique $views] {
        schematic {string cat "the schematic"}
        extracted {string cat "the extracted lc_core, with the other blocks from their schematics"}
        default {string cat "the netlists that each run names"}
    }]
    set stopped [expr {[llength $stops] ? "\nThese runs stopped before their end:\n\n[join [lmap stop $stops {string cat "- " $stop}] \n]\n" : ""}]
    set fields [list @ORIGIN@ $origin @TABLE@ [table $header $rows] @SOURCES@ [join $sources \n] @STOPS@ $stopped \
        @DELAY@ $conv::delay_count @TOLERANCE@ $conv::tolerance]
    set note [string map $fields {Crossings of the ranges
=======================

This note is generated by ``make crossings``, which runs the testbenches
below and then ``tclsh benches/post/crossings.tcl``. Edit the script, not the
note.

The rows are judged at tt, ss_cold (ss, 1.08 V, 0 C) and ff_hot (ff, 1.32 V,
85 C). The ranges also cross where the slow or the fast process meets 1.08 V
and 85 C, and where the process skews to fs or sf at 1.2 V and 27 C. We run
the conversion testbench and the shortest block testbenches at these four
points, outside CI, from a configuration that only this target reads. The ss
and ff points keep the wcs and bcs passives of ss_cold and ff_hot, and fs and
sf take typical passives. No limit is judged here.

Results
-------

Each conversion is one of the three pixel levels of the conv testbench (960.7,
500.3 and 40.5 LSB) in its 128-count window. The target in parentheses is the
ideal code less the fixed delay count of @DELAY@, and a level more than @TOLERANCE@ LSB
from its target is a miss. A1, G and tau1 come from the lc_core block
testbench, A2 and tau2 from the lc_gain2 testbench loaded by the latch. The
leakage is the largest current into or out of a floating node (inp, inn, in2p,
in2n, o2p, o2n) with every switch open, over the states of the leakage
testbench.

@TABLE@@STOPS@
Runs
----

Every figure above comes from @ORIGIN@, in one of these runs. Each log
lies in build/runs/, beside the folder of its runs.

@SOURCES@
}]
    return [list $note $stops]
}

proc crossings::main {arguments} {
    if {[llength $arguments] < 3} {
        error "usage: tclsh benches/post/crossings.tcl CONFIG OUTPUT LOG ..."
    }
    set logs [lassign $arguments config output]
    lassign [record $config $logs] note stops
    set handle [open $output w]
    puts -nonewline $handle $note
    close $handle
    if {[llength $stops]} {
        error "[llength $stops] runs stopped, and $output says which:\n[join $stops \n]"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {crossings::main $argv} message]} {
        puts stderr "crossings: $message"
        exit 1
    }
}

source [file join [file dirname [info script]] crossings.tcl]

namespace eval ripple_phase {
    variable shifts {shift_centred_lsb shift_droop_lsb code_shift_lsb}
    variable bounces {bounce_centred_lsb bounce_droop_lsb bounce_shift_lsb}
}

# A SPICE number with its scale suffix (2.5n), in seconds
proc ripple_phase::seconds {text} {
    if {![regexp -nocase {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?s?$} $text -> number scale]} {
        error "edge delay '$text' is not a number"
    }
    set factors {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12}
    set scale [string tolower $scale]
    return [expr {$scale eq "" ? double($number) : $number * [dict get $factors $scale]}]
}

# LOG
# The make target writes "$ COMMAND" as the first line and tees signoff's output below it.
proc ripple_phase::read_log {path} {
    if {![file readable $path]} {
        error "no log at $path"
    }
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle

    if {![regexp {^\$ (signoff sim .+)$} [lindex $lines 0] -> command]} {
        error "$path: the first line does not name the command"
    }
    set words [regexp -all -inline {\S+} $command]
    set corner [lindex $words [lsearch -exact $words --corner]+1]
    set samples [lindex $words [lsearch -exact $words --samples]+1]
    set edges {}
    foreach index [lsearch -all -exact $words --at] {
        regexp {^edge=(.+)$} [lindex $words $index+1] -> edges
    }
    if {![regexp {^\w+$} $corner] || ![string is integer -strict $samples] || $samples < 1 || $edges eq ""} {
        error "$path: the command gives no single corner, sample count and edge sweep"
    }

    set netlist {}
    set verdicts {}
    set failures {}
    foreach line [lrange $lines 1 end] {
        regexp {^Not a sign-off\. (.+); runs in } $line -> netlist
        if {[string match "row ripple_shift,*" $line]} {
            lappend verdicts $line
        }
        if {[regexp {^ripple .*: \d+ of \d+ runs failed: } $line]} {
            lappend failures $line
        }
    }
    if {$netlist eq ""} {
        error "$path: no line names the netlists, so signoff did not finish"
    }
    return [dict create command $command corner $corner samples $samples \
        edges [split $edges ,] netlist $netlist verdicts $verdicts failures $failures]
}

# ONE SAMPLE
# {status figures}, status ok, failed or missing. signoff runs the post script only after a
# clean ngspice run, so a run.log without post.log is a run that ngspice failed.
proc ripple_phase::sample {folder} {
    variable shifts
    variable bounces
    if {![file isfile [file join $folder run.log]]} {
        return {missing {}}
    }
    set post [file join $folder post.log]
    if {![file isfile $post]} {
        return {failed {}}
    }
    set handle [open $post]
    set text [read $handle]
    close $handle

    set figures {}
    foreach line [split $text \n] {
        if {![regexp {^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$} $line -> name value]} continue
        if {$name ni [concat $shifts $bounces]} continue
        if {![runlog::finite $value]} {
            error "$post: $name is '$value'"
        }
        dict set figures $name $value
    }
    foreach name $shifts {
        if {![dict exists $figures $name]} {
            return [list failed $figures]
        }
    }
    return [list ok $figures]
}

# TABLE ROWS
# One row an edge delay: the delay in ns, samples measured, the worst of each figure over
# them, and the samples that failed or are missing.
proc ripple_phase::rows {log folder} {
    variable shifts
    variable bounces
    set spec [file join $folder spec ripple]
    if {![file isdirectory $spec]} {
        error "no ripple runs under $spec"
    }
    set corner [dict get $log corner]
    set samples [dict get $log samples]

    # Folders are named from signoff's label, which may print an edge as 0.0 or 2.5n.
    set found {}
    foreach run [glob -nocomplain -types d -directory $spec *] {
        if {![regexp "^${corner}_edge_(.+)_sample_(\\d+)\$" [file tail $run] -> edge sample]} {
            error "$run is not a run of this sweep"
        }
        dict set found [format %.6g [seconds $edge]] $sample $run
    }

    set rows {}
    set bounce_seen 0
    foreach edge [dict get $log edges] {
        set key [format %.6g [seconds $edge]]
        set worst {}
        set measured 0
        set lost {}
        for {set sample 1} {$sample <= $samples} {incr sample} {
            if {[dict exists $found $key $sample]} {
                lassign [sample [dict get $found $key $sample]] status figures
                dict unset found $key $sample
            } else {
                lassign {missing {}} status figures
            }
            if {$status ne "ok"} {
                lappend lost "$sample $status"
                continue
            }
            incr measured
            dict for {name value} $figures {
                if {$name in $bounces} {
                    set bounce_seen 1
                }
                if {![dict exists $worst $name] || $value > [dict get $worst $name]} {
                    dict set worst $name $value
                }
            }
        }
        set cells [list [format %g [expr {[seconds $edge] * 1e9}]] "$measured of $samples"]
        foreach name [concat $shifts $bounces] {
            if {[dict exists $worst $name]} {
                lappend cells [format %.3f [dict get $worst $name]]
            } else {
                lappend cells none
            }
        }
        if {[llength $lost]} {
            lappend cells [join [lmap item $lost {string cat "sample " $item}] ", "]
        } else {
            lappend cells none
        }
        lappend rows $cells
        if {[dict exists $found $key] && [dict size [dict get $found $key]]} {
            error "runs at edge $edge beyond the $samples samples of the command"
        }
        dict unset found $key
    }
    if {[dict size $found]} {
        error "runs at edge delays that the command did not ask for: [dict keys $found] s"
    }

    # The bounce columns stay out until the testbench prints them.
    if {!$bounce_seen} {
        set rows [lmap row $rows {lreplace $row 5 7}]
    }
    return $rows
}

# NOTE
proc ripple_phase::note {log rows} {
    set header {{Edge delay (ns)} Measured {Centred (LSB)} {Droop (LSB)} {Worse of both (LSB)}}
    set bounce ""
    if {[llength [lindex $rows 0]] > 6} {
        lappend header {Bounce centred (LSB)} {Bounce droop (LSB)} {Bounce worse (LSB)}
        set bounce "\nThe bounce columns are the same two cases with the square on vss."
    }
    lappend header {Failed or missing}

    set command [dict get $log command]
    set config [lindex [regexp -all -inline {\S+} $command] 2]
    set netlist [dict get $log netlist]
    if {$netlist eq "Extracted netlists"} {
        set view "every cell simulated from its extracted layout"
    } elseif {[crossings::view $command $netlist] eq "extracted"} {
        regexp {^Schematic of (.+)$} $netlist -> cells
        set view "lc_core simulated from its extracted layout and the other cells\n($cells) from their schematics,\nas $config configures them"
    } else {
        set view "every cell simulated from its schematic"
    }

    set verdicts ""
    foreach line [dict get $log verdicts] {
        append verdicts "* $line\n"
    }
    if {$verdicts eq ""} {
        set verdicts "* signoff printed no verdict of the ripple_shift row.\n"
    }
    set failures ""
    if {[llength [dict get $log failures]]} {
        append failures "signoff gave these reasons for the failed runs (the first of each edge delay):\n\n"
        foreach line [dict get $log failures] {
            append failures "* $line\n"
        }
        append failures \n
    }

    return [string map [list @COMMAND@ $command @CORNER@ [dict get $log corner] \
        @SAMPLES@ [dict get $log samples] @VIEW@ $view @TABLE@ [crossings::table $header $rows] \
        @VERDICTS@ $verdicts @FAILURES@ $failures @BOUNCE@ $bounce] {Ripple against the clock phase
==============================

This note is generated by ``make ripple-phase``, which runs the ripple testbench
and then ``tclsh benches/post/ripple_phase.tcl``. Edit the script, not the note.

The ripple_shift row is specified with the edges of the ripple square on the
clock's. A buffered counter switches, and so draws its supply current, a few ns
after the clock edge, so we run the same stimulus with the square's edges and
its gating delayed by the testbench parameter edge. The run was:

``@COMMAND@``

It covers corner @CORNER@ on @SAMPLES@ mismatch samples at every edge delay, with
@VIEW@.

Each shift is the trip of a rippled conversion against a clean conversion on
the same window of the same run, in LSB. In the centred case the square runs about the supply from
a few clocks before its conversion, so auto-zero stores part of it, and in the
droop case the supply falls 40 mV in each high half of the clock from the first
count on.@BOUNCE@
The table gives the worst of each over the samples that were measured. A sample
that failed or is missing is listed in the last column and is in no figure of
its row.

@TABLE@
signoff's verdicts on the row:

@VERDICTS@
@FAILURES@}]
}

proc ripple_phase::main {arguments} {
    if {[llength $arguments] != 3} {
        error "usage: tclsh benches/post/ripple_phase.tcl NOTE LOG FOLDER"
    }
    lassign $arguments output path folder
    set log [read_log $path]
    set text [note $log [rows $log $folder]]
    set handle [open $output w]
    puts -nonewline $handle $text
    close $handle
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {ripple_phase::main $argv} message]} {
        puts stderr "ripple_phase: $message"
        exit 1
    }
}

source [file join [file dirname [file normalize [info script]]] fit.tcl]
source [file join [file dirname [file normalize [info script]]] .. benches post crossings.tcl]

namespace eval linearity {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable step 0.125                 ;# level step of the sweep, LSB
    variable lowest -19.9375            ;# below the last ramp step, so the sweep opens on code 0
    variable count 8400                 ;# up to 1029.9, past the first count
    variable top 1007                   ;# highest code kept, the top 16 being given up
    # Levels of the full-scale record, each in its 128-count window from 896 and over 1024 counts.
    variable record_levels {0 -6.4 40.5}
    variable ramp {GAIN 1 LAST 15}      ;# base mode at gain 1, whatever the model testbench ran
}
set crossings::benches {model}

# PARAMETERS
# The fitted parameters that the model testbench printed at one corner. A corner whose
# offset was not fitted has no model to sweep.
proc linearity::parameters {figures} {
    variable ramp
    if {![dict exists $figures offset_fitted] || [dict get $figures offset_fitted] != 1} {
        error "the model testbench fitted no offset"
    }
    set parameters {}
    foreach name {G TAU1_NS SHIFT_MV REF_SHIFT_MV A2 TAU2_NS OFFSET_MV} {
        lassign [runlog::require $figures [string tolower $name]] value
        dict set parameters $name $value
    }
    return [dict merge $parameters $ramp]
}

# SWEEP
proc linearity::levels {} {
    variable step
    variable lowest
    variable count
    set levels {}
    for {set index 0} {$index < $count} {incr index} {
        lappend levels [expr {$lowest + $index * $step}]
    }
    return $levels
}

# Code transitions, DNL and missing codes of a sweep, a list of {level code valid} in
# rising level. T(k) is the first level that reads k or more. The end codes are open, so
# DNL, T(k+1) - T(k) - 1, is taken from the lowest code + 1 to the highest - 1.
proc linearity::analyse {results} {
    if {[llength $results] < 2} {
        error "a sweep needs at least two levels"
    }
    set invalid 0
    set reversals 0
    set seen {}
    set transitions {}
    set previous_level {}
    set previous_code {}
    foreach result $results {
        lassign $result level code valid
        if {$previous_level ne "" && $level <= $previous_level} {
            error "levels do not rise at $level"
        }
        if {!$valid} {
            incr invalid
        }
        dict set seen $code 1
        if {$previous_code ne ""} {
            if {$code < $previous_code} {
                incr reversals
            }
            for {set k [expr {$previous_code + 1}]} {$k <= $code} {incr k} {
                if {![dict exists $transitions $k]} {
                    dict set transitions $k $level
                }
            }
        }
        set previous_level $level
        set previous_code $code
    }
    set codes [lsort -integer [dict keys $seen]]
    set low [lindex $codes 0]
    set high [lindex $codes end]
    set missing {}
    for {set k $low} {$k <= $high} {incr k} {
        if {![dict exists $seen $k]} {
            lappend missing $k
        }
    }
    set dnl {}
    for {set k [expr {$low + 1}]} {$k < $high} {incr k} {
        dict set dnl $k [expr {[dict get $transitions [expr {$k + 1}]] - [dict get $transitions $k] - 1}]
    }
    return [dict create low $low high $high missing $missing invalid $invalid \
        reversals $reversals transitions $transitions dnl $dnl]
}

# INL of codes from..to, T(k) less the straight line through T(from) and T(to).
proc linearity::inl {transitions from to} {
    if {$to <= $from} {
        error "no codes from $from to $to"
    }
    foreach k [list $from $to] {
        if {![dict exists $transitions $k]} {
            error "no transition into code $k"
        }
    }
    set first [dict get $transitions $from]
    set slope [expr {([dict get $transitions $to] - $first) / double($to - $from)}]
    set inl {}
    for {set k $from} {$k <= $to} {incr k} {
        dict set inl $k [expr {[dict get $transitions $k] - $first - ($k - $from) * $slope}]
    }
    return $inl
}

# Least and greatest value of a dict's values over codes from..to.
proc linearity::span {values from to} {
    set least {}
    set most {}
    dict for {k value} $values {
        if {$k < $from || $k > $to} continue
        if {$least eq "" || $value < $least} {set least $value}
        if {$most eq "" || $value > $most} {set most $value}
    }
    if {$least eq ""} {
        error "no codes from $from to $to"
    }
    return [list $least $most]
}

# Runs of consecutive codes as text, e.g. "0, 1019 to 1022".
proc linearity::ranges {codes} {
    if {![llength $codes]} {
        return none
    }
    set parts {}
    set start [lindex $codes 0]
    set end $start
    foreach k [lrange $codes 1 end] {
        if {$k == $end + 1} {
            set end $k
            continue
        }
        lappend parts [expr {$start == $end ? $start : "$start to $end"}]
        set start $k
        set end $k
    }
    lappend parts [expr {$start == $end ? $start : "$start to $end"}]
    return [join $parts ", "]
}

# FULL-SCALE RECORD
# Window and full codes of the transistors from the table of the full-scale note, by
# corner and level, for rows named "CORNER level=LEVEL". The full_scale row's own runs are
# named "CORNER" alone, with the black level in their level cell, and stand in where no
# named row gives that level.
proc linearity::record {path} {
    set lines [split [model::read_text $path] \n]
    set found {}
    set plain {}
    for {set index 0} {$index < [llength $lines]} {incr index} {
        set named [regexp {^\s*\* - (\S+) level=(\S+)\s*$} [lindex $lines $index] -> corner level]
        if {!$named && ![regexp {^\s*\* - ([a-z]\w*)\s*$} [lindex $lines $index] -> corner]} continue
        if {!$named && $corner eq "Run"} continue
        set cells {}
        foreach line [lrange $lines [expr {$index + 1}] [expr {$index + 3}]] {
            if {![regexp {^\s+- (\S+)\s*$} $line -> cell]} {
                error "$path: row [lindex $lines $index] is cut short"
            }
            lappend cells $cell
        }
        lassign $cells cell_level window full
        if {!$named} {
            set level $cell_level
        }
        if {![string is double -strict $level]} {
            error "$path: row [string trim [lindex $lines $index]] has no level"
        }
        if {![string is integer -strict $window] || ![string is integer -strict $full]} {
            error "$path: row $corner level=$level has no codes"
        }
        if {$named} {
            dict set found $corner [format %g $level] [list $window $full]
        } elseif {![dict exists $plain $corner [format %g $level]]} {
            dict set plain $corner [format %g $level] [list $window $full]
        }
    }
    dict for {corner levels} $plain {
        dict for {level codes} $levels {
            if {![dict exists $found $corner $level]} {
                dict set found $corner $level $codes
            }
        }
    }
    if {![dict size $found]} {
        error "$path: no full-scale rows"
    }
    return $found
}

# MODEL RUN
proc linearity::simulate {folder parameters stimuli} {
    variable root
    file mkdir $folder
    set handle [open [file join $folder stimuli.txt] w]
    puts $handle [join $stimuli \n]
    close $handle
    exec iverilog -g2012 -o [file join $folder model.vvp] {*}[model::options $parameters] \
        {*}[model::sources $root] >& [file join $folder build.log]
    exec sh -c "cd '$folder' && vvp -n model.vvp +stimuli=stimuli.txt >run.log 2>&1"
    return [model::model_codes [model::read_text [file join $folder run.log]] [llength $stimuli]]
}

# NOTE
proc linearity::main {arguments} {
    variable step
    variable top
    variable record_levels
    if {[llength $arguments] != 3} {
        error "usage: tclsh model/linearity.tcl OUTPUT LOG FULLSCALE_NOTE"
    }
    lassign $arguments output path note
    set log [crossings::read_log $path]
    set text [model::read_text $path]
    if {![regexp -line {runs in (\S+)$} $text -> folder]} {
        error "$path names no run folder"
    }
    set record [linearity::record $note]

    set fit_rows {}
    set linearity_rows {}
    set fullscale_rows {}
    set sweep_rows {}
    set stops {}
    foreach run [dict get $log runs] {
        lassign $run bench corner figures fault
        if {$fault ne ""} {
            # The run folder that signoff names is left out, since it is not kept.
            regsub {; see \S+$} $fault {} fault
            lappend stops "* $corner: $fault\n"
            continue
        }
        set figures [runlog::figures [file join $folder model $corner command.log]]
        if {[catch {linearity::parameters $figures} parameters]} {
            lappend stops "* $corner: $parameters\n"
            continue
        }
        lappend fit_rows [list $corner {*}[lmap name {G TAU1_NS SHIFT_MV REF_SHIFT_MV A2 TAU2_NS OFFSET_MV} {
            format %.4g [dict get $parameters $name]
        }] [format %g [dict get $figures code_diff_lsb]]]

        set stimuli {}
        foreach level [linearity::levels] {
            lappend stimuli [list $level 0 1024 0 0 0]
        }
        foreach level $record_levels {
            lappend stimuli [list $level 896 128 0 0 0] [list $level 0 1024 0 0 0]
        }
        set results [linearity::simulate [file join [file dirname $path] linearity_$corner] \
            $parameters $stimuli]
        set sweep [lrange $results 0 end-[expr {2 * [llength $record_levels]}]]
        set analysis [linearity::analyse $sweep]
        set low [expr {[dict get $analysis low] + 1}]
        set transitions [dict get $analysis transitions]
        foreach {label high} [list "all codes" [dict get $analysis high] "to $top" [expr {$top + 1}]] {
            lassign [linearity::span [dict get $analysis dnl] $low [expr {$high - 1}]] dnl_low dnl_high
            lassign [linearity::span [linearity::inl $transitions $low $high] $low $high] inl_low inl_high
            set missing {}
            foreach k [dict get $analysis missing] {
                if {$k < $high} {
                    lappend missing $k
                }
            }
            lappend linearity_rows [list $corner "$low to [expr {$high - 1}]" [linearity::ranges $missing] \
                [format %.3f $dnl_low] [format %.3f $dnl_high] [format %.3f $inl_low] [format %.3f $inl_high]]
        }
        lappend sweep_rows [list $corner "[dict get $analysis low] to [dict get $analysis high]" \
            [dict get $analysis reversals] [dict get $analysis invalid]]

        foreach level $record_levels {window full} [lrange $results end-5 end] {
            set key [format %g $level]
            if {![dict exists $record $corner $key]} {
                error "the full-scale note has no row for $corner level=$key"
            }
            lassign [dict get $record $corner $key] column_window column_full
            set model_window [lindex $window 1]
            set model_full [lindex $full 1]
            lappend fullscale_rows [list $corner $key $model_window $model_full \
                [expr {$model_full - $model_window}] $column_window $column_full \
                [expr {$column_full - $column_window}]]
        }
    }

    if {![llength $fit_rows]} {
        error "the model testbench gave no fit at any corner"
    }
    set stop_text ""
    if {[llength $stops]} {
        set stop_text "The model testbench gave no model at these corners, so they are left out:\n\n[join $stops {}]\n"
    }
    set fit_table [crossings::table {Corner G {tau1 (ns)} {Shift (mV)} {Reference shift (mV)} A2 {tau2 (ns)} {Offset (mV)} {code_diff_lsb}} $fit_rows]
    set linearity_table [crossings::table {Corner Codes Missing {DNL min} {DNL max} {INL min} {INL max}} $linearity_rows]
    set sweep_table [crossings::table {Corner {Codes read} Reversals {No valid}} $sweep_rows]
    set fullscale_table [crossings::table {Corner {Level (LSB)} {Model window} {Model full} {Model shift} {Transistor window} {Transistor full} {Transistor shift}} $fullscale_rows]
    set levels [linearity::levels]
    set note [string map [list @COMMAND@ [dict get $log command] @NETLIST@ [dict get $log netlist] \
        @FIT@ $fit_table @COUNT@ [llength $levels] @FROM@ [lindex $levels 0] @TO@ [lindex $levels end] \
        @STEP@ $step @TOP@ $top @LINEARITY@ $linearity_table @SWEEP@ $sweep_table \
        @FULLSCALE@ $fullscale_table @STOPS@ $stop_text] {Linearity of the model
======================

This note is generated by ``make linearity``, which runs the model testbench at
tt and ff_hot and then ``tclsh model/linearity.tcl``. Edit the script, not the
note.

The real-number model (model/lc_column.sv) is fitted at each corner by the model
testbench, from the block testbenches with the extracted lc_core. It then
converts @COUNT@ levels from @FROM@ to @TO@ LSB in steps of @STEP@ LSB, each
over a full 1024-count conversion in the base mode at gain 1. Every figure below comes from the model,
except the transistor codes of the last table. The fitted parameters and the
model testbench's own figure at each corner were:

@FIT@
@STOPS@Sweep
-----

Code k starts at T(k), the first swept level that reads k or more. Reversals
count levels that read less than the level below them, and No valid counts
conversions that ended without valid.

@SWEEP@
Linearity
---------

DNL is T(k+1) - T(k) - 1 and INL is T(k) less the straight line through the
first and last transition of the range, both in LSB. The lowest code read is
left out, since it has no lower edge. It holds every pixel that the ramp never
reaches or that decides after the counter has stopped at 0. The first row of a
corner runs to the highest code but one. The second stops at code @TOP@,
because the top 16 codes are given up. Those belong to levels that the ramp
meets within its first steps, while the preamplifier is still settling from the
sampled level, so they trip with less lag and lie closer together. Both figures
are resolved to the sweep's step of @STEP@ LSB, and a code narrower than the
step shows as missing.

@LINEARITY@
Full scale
----------

The model converts the levels of the full-scale note in their 128-count window
from step 896 and over all 1024 counts, beside the codes of the whole column
with the extracted lc_core from that note. A shift is the full conversion's
code less the window's. The model holds no charge that can leak, so any shift
of its own comes from the window's start alone.

@FULLSCALE@
Runs
----

* ``@COMMAND@``, @NETLIST@, then the model in Icarus Verilog with the fitted
  parameters
* ``tclsh model/linearity.tcl``, which reads the transistor codes from the
  full-scale note
}]
    set handle [open $output w]
    puts -nonewline $handle $note
    close $handle
    return [llength $stops]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {linearity::main $argv} stops]} {
        puts stderr "linearity: $stops"
        exit 1
    }
    if {$stops} {
        puts stderr "linearity: the model testbench stopped at $stops corners, recorded in the note"
        exit 1
    }
}

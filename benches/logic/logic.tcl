namespace eval logic {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

    # Benches: top module, log name, figures it prints, sources from the project's root
    variable benches {
        column_tb column {failures} {
            rtl/lc_seq.sv rtl/lc_reg.sv rtl/lc_digital.sv model/lc_column.sv benches/logic/column_tb.sv
        }
        reset_tb reset {reset_unknowns failures} {
            rtl/lc_seq.sv rtl/lc_reg.sv rtl/lc_digital.sv rtl/lc_logic.sv benches/logic/reset_tb.sv
        }
    }

    # Lines that each figure counts
    variable markers {failures FAIL reset_unknowns UNKNOWN}
}

# LOG PARSING
# A figure must appear exactly once as a whole number and agree with the lines that it
# counts, so a cut or garbled log is an error rather than a count.
proc logic::read_log {path names} {
    variable markers
    if {![file readable $path]} {
        error "no log at $path"
    }
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle

    set result [dict create lines {}]
    foreach name $names {
        set found [lsearch -all -inline -regexp $lines "^\\s*$name\\s*="]
        if {[llength $found] == 0} {
            error "$path: no line '$name = N'"
        }
        if {[llength $found] > 1} {
            error "$path: '$name' is printed [llength $found] times"
        }
        if {![regexp "^\\s*$name\\s*=\\s*(\\d+)\\s*\$" [lindex $found 0] -> count]} {
            error "$path: '[string trim [lindex $found 0]]' is not a count"
        }
        set marker [dict get $markers $name]
        set listed [lsearch -all -inline -glob $lines "$marker *"]
        if {[llength $listed] != $count} {
            error "$path: $name = $count but [llength $listed] $marker lines"
        }
        dict set result $name [scan $count %d]
        dict lappend result lines {*}$listed
    }
    return $result
}

# Listed lines of every bench, then each figure summed over the benches that print it.
proc logic::report {results} {
    set text {}
    set totals [dict create failures 0 reset_unknowns 0]
    foreach {bench result} $results {
        foreach line [dict get $result lines] {
            lappend text "$bench: $line"
        }
        foreach name [dict keys $totals] {
            if {[dict exists $result $name]} {
                dict incr totals $name [dict get $result $name]
            }
        }
    }
    dict for {name count} $totals {
        lappend text "$name = $count"
    }
    return [join $text \n]
}

# BUILD AND RUN
proc logic::run {folder} {
    variable root
    variable benches
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} {
            error "$tool is not on the PATH"
        }
    }
    file mkdir $folder

    set results {}
    foreach {top name figures sources} $benches {
        set paths {}
        foreach source $sources {
            set path [file join $root $source]
            if {![file readable $path]} {
                error "missing source $source"
            }
            lappend paths $path
        }
        set image [file join $folder $name.vvp]
        set log [file join $folder $name.log]
        file delete $image $log

        if {[catch {exec iverilog -g2012 -s $top -o $image {*}$paths >& [file join $folder $name.compile.log]}]} {
            error "$name: compile failed, see [file join $folder $name.compile.log]"
        }
        if {[catch {exec vvp -n $image >& $log}]} {
            error "$name: vvp exited with an error, see $log"
        }
        lappend results $name [read_log $log $figures]
    }
    return [report $results]
}

# MAIN
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[info exists env(SIGNOFF_DIR)]} {
        set folder $env(SIGNOFF_DIR)
    } else {
        set folder [file join $logic::root build logic]
    }
    if {[catch {logic::run $folder} text]} {
        puts stderr "logic: $text"
        exit 1
    }
    puts $text
}

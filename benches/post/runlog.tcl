# Figures printed by ngspice as "name = number", read back for post-processing.

namespace eval runlog {}

# True for a finite number.
proc runlog::finite {value} {
    return [expr {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value]}]
}

# Every "name = number" line of the log, the last value of each name, names in lower case.
proc runlog::figures {path} {
    if {![file readable $path]} {
        error "no log at $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)} $line -> name value]} {
            set name [string tolower $name]
            if {[runlog::finite $value]} {
                dict set found $name $value
            } elseif {[dict exists $found $name]} {
                # A later failed measure voids the earlier value.
                dict unset found $name
            }
        }
    }
    return $found
}

# The values of the named figures, in order. A name that is absent is an error.
proc runlog::require {figures args} {
    set values {}
    foreach name $args {
        if {![dict exists $figures $name]} {
            error "figure $name is missing or not a number"
        }
        lappend values [dict get $figures $name]
    }
    return $values
}

# The run's folder, from the environment that signoff sets.
proc runlog::folder {} {
    if {![info exists ::env(SIGNOFF_DIR)] || ![file isdirectory $::env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set to a folder"
    }
    return $::env(SIGNOFF_DIR)
}

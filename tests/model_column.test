package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. model fit.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]

# Codes of the model for a list of {level start length} under the given parameters.
proc convert {parameters stimuli} {
    set folder [makeDirectory modelcolumn]
    set base {G 20.0 TAU1_NS 0.01 SHIFT_MV 0.0 A2 5.0 TAU2_NS 0.01 OFFSET_MV 0.0}
    set handle [open [file join $folder stimuli.txt] w]
    puts $handle [join $stimuli \n]
    close $handle
    exec iverilog -g2012 -o [file join $folder model.vvp] \
        {*}[model::options [dict merge $base $parameters]] {*}[model::sources $::root] 2>@1
    set output [exec sh -c "cd '$folder' && vvp -n model.vvp +stimuli=stimuli.txt"]
    removeDirectory modelcolumn
    set codes {}
    foreach result [model::model_codes $output [llength $stimuli]] {
        lappend codes [lrange $result 1 2]
    }
    return $codes
}

# A fast model decides on the first step above the level, so it reads the ideal code.
test model-column-ideal {fast model reads floor(15 + level)} {
    convert {} {{960.7 0 128} {500.3 448 128} {40.5 896 128} {0.2 896 128}}
} {{975 1} {515 1} {55 1} {15 1}}
test model-column-full {a full conversion reads as its window} {
    convert {} {{500.3 0 1024} {500.3 484 48}}
} {{515 1} {515 1}}
test model-column-shift {a positive shift trips a step early, a negative one late} {
    convert {SHIFT_MV 0.78125} {{500.3 448 128}}
} {{516 1}}
test model-column-shift-negative {} {
    convert {SHIFT_MV -0.78125} {{500.3 448 128}}
} {{514 1}}
test model-column-offset {the residual offset acts at the input} {
    list [convert {OFFSET_MV 1.5625} {{500.3 448 128}}] [convert {OFFSET_MV -1.5625} {{500.3 448 128}}]
} {{{517 1}} {{513 1}}}

# A ramp through a first-order lag of 50 ns arrives 5 counts late.
test model-column-lag {tau1 of 50 ns costs about 5 counts} {
    set code [lindex [convert {TAU1_NS 50.0} {{500.3 448 128}}] 0 0]
    expr {$code >= 509 && $code <= 511}
} 1
test model-column-lag-second {tau2 of 50 ns costs about 5 counts as well} {
    set code [lindex [convert {TAU2_NS 50.0} {{500.3 448 128}}] 0 0]
    expr {$code >= 509 && $code <= 511}
} 1
test model-column-lag-equal {equal time constants of 25 ns cost about 5 counts} {
    set code [lindex [convert {TAU1_NS 25.0 TAU2_NS 25.0} {{500.3 448 128}}] 0 0]
    expr {$code >= 509 && $code <= 511}
} 1

# ENDS OF THE RANGE
test model-column-above {a pixel beyond the pedestal reads 0 with valid} {
    convert {} {{-30 896 128}}
} {{0 1}}
test model-column-bright {a level past the first step reads the first count} {
    convert {} {{1015 0 128} {1015 24 48}}
} {{1023 1} {999 1}}
test model-column-wrong-sign {a gain of the wrong sign decides at the first count} {
    convert {G -20.0} {{500.3 448 128}}
} {{575 1}}

cleanupTests

package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. model fit.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]

# Codes of the model for a list of {level start length} in the base mode, or of {level
# start length daz ref_first ref_len}, under the given parameters, as {code valid} or, with
# flags, as {code valid flag}.
proc convert {parameters stimuli {flags 0}} {
    set folder [makeDirectory modelcolumn]
    set base {G 20.0 TAU1_NS 0.01 SHIFT_MV 0.0 REF_SHIFT_MV 0.0 A2 5.0 TAU2_NS 0.01 OFFSET_MV 0.0
        GAIN 1 LAST 15}
    set lines {}
    foreach stimulus $stimuli {
        if {[llength $stimulus] == 3} {
            lappend stimulus 0 0 0
        }
        lappend lines $stimulus
    }
    set stimuli $lines
    set handle [open [file join $folder stimuli.txt] w]
    puts $handle [join $stimuli \n]
    close $handle
    exec iverilog -g2012 -o [file join $folder model.vvp] \
        {*}[model::options [dict merge $base $parameters]] {*}[model::sources $::root] 2>@1
    set output [exec sh -c "cd '$folder' && vvp -n model.vvp +stimuli=stimuli.txt"]
    removeDirectory modelcolumn
    set codes {}
    foreach result [model::model_codes $output [llength $stimuli]] {
        lappend codes [lrange $result 1 [expr {$flags ? 3 : 2}]]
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

# GAIN AND LAST STEP
# An LSB is 0.8 V / 1024 / GAIN, so a shift of 0.78125 mV is 1 LSB at gain 1 and 4 at gain 4.
test model-column-gain {the shift in the gain's LSB} {
    list [convert {SHIFT_MV 0.78125} {{500.3 448 128}}] [convert {SHIFT_MV 0.78125 GAIN 4} {{500.3 448 128}}]
} {{{516 1}} {{519 1}}}
test model-column-last {the last step moves every code} {
    convert {LAST 31} {{500.3 432 128} {0.2 896 128}}
} {{531 1} {31 1}}

# DIGITAL AUTO-ZERO
# The fast model's reference decides at count 14, the first past rampn, and its signal at
# floor(15 + level), so code = floor(level) + 17.
set daz {19 20}
test model-column-daz {codes of the fast model} {
    convert {} [list [list 500.3 448 128 1 {*}$daz] [list 0 896 128 1 {*}$daz] \
        [list -6.4 896 128 1 {*}$daz]] 1
} {{517 1 0} {16 1 0} {10 1 0}}
test model-column-daz-saturated {past the ramp's start the code saturates at 1023} {
    convert {} [list [list 1015 0 128 1 {*}$daz]] 1
} {{1023 1 0}}
test model-column-daz-offset {the residual offset cancels, where the base mode reads it} {
    list [convert {OFFSET_MV 1.5625} [list {500.3 448 128} [list 500.3 448 128 1 {*}$daz]]] \
         [convert {OFFSET_MV -1.5625} [list {500.3 448 128} [list 500.3 448 128 1 {*}$daz]]]
} {{{517 1} {517 1}} {{513 1} {517 1}}}
# The reference ramp starts only 5 counts before its trip, where the lag has not yet grown
# to its full 3 counts, so a count is left.
test model-column-daz-lag {the preamplifier's lag of 30 ns mostly cancels} {
    convert {TAU1_NS 30.0} [list {500.3 448 128} [list 500.3 448 128 1 {*}$daz]]
} {{512 1} {516 1}}
# The signal's shift adds to the code and the reference's takes from it.
test model-column-daz-shift {a shift of the signal conversion alone} {
    convert {SHIFT_MV 0.78125} [list [list 500.3 448 128 1 {*}$daz]]
} {{518 1}}
test model-column-daz-shift-reference {a shift of the reference conversion alone} {
    convert {REF_SHIFT_MV 0.78125} [list [list 500.3 448 128 1 {*}$daz]]
} {{516 1}}
test model-column-daz-shift-both {equal shifts cancel} {
    convert {SHIFT_MV 0.78125 REF_SHIFT_MV 0.78125} [list [list 500.3 448 128 1 {*}$daz]]
} {{517 1}}
test model-column-daz-first {a reference decision on the window's first count is flagged} {
    convert {} {{500.3 448 128 1 9 20}} 1
} {{522 1 1}}
test model-column-daz-none {no reference decision is flagged and takes the held count} {
    convert {} {{500.3 448 128 1 19 3}} 1
} {{514 1 1}}
test model-column-daz-gain {at gain 4 the reference window lies past the last step of 31} {
    convert {GAIN 4 LAST 31} {{500.3 432 128 1 35 25}} 1
} {{517 1 0}}

# STIMULUS FILE
test model-column-stimulus {a line without mode and reference window} -body {
    set folder [makeDirectory modelcolumn]
    set handle [open [file join $folder stimuli.txt] w]
    puts $handle "500.3 448 128"
    close $handle
    exec iverilog -g2012 -o [file join $folder model.vvp] \
        {*}[model::options {G 20 TAU1_NS 1 SHIFT_MV 0 REF_SHIFT_MV 0 A2 5 TAU2_NS 1 OFFSET_MV 0 GAIN 1 LAST 15}] \
        {*}[model::sources $::root] 2>@1
    set output [exec sh -c "cd '$folder' && vvp -n model.vvp +stimuli=stimuli.txt"]
    removeDirectory modelcolumn
    model::model_codes $output 1
} -returnCodes error -match glob -result {*stimulus line 1 is not*}
test model-column-stimulus-mode {a mode that is neither} -body {
    convert {} {{500.3 448 128 2 19 20}}
} -returnCodes error -match glob -result {*stimulus line 1 is not*}

cleanupTests

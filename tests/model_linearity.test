package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. model linearity.tcl]

# A sweep in quarter steps whose codes are given by a procedure of the level.
proc sweep {from to rule} {
    set results {}
    for {set level $from} {$level <= $to} {set level [expr {$level + 0.25}]} {
        lappend results [list $level [$rule $level] 1]
    }
    return $results
}
proc ideal {level} {expr {int(floor($level))}}
proc skip_three {level} {
    set code [expr {int(floor($level))}]
    expr {$code >= 3 ? $code + 1 : $code}
}
proc wide_two {level} {
    expr {$level < 2 ? int(floor($level)) : ($level < 3.5 ? 2 : int(floor($level - 0.5)))}
}

# TRANSITIONS, DNL, INL
test linearity-analyse-1 {ideal staircase} {
    set result [linearity::analyse [sweep 0 6 ideal]]
    list [dict get $result low] [dict get $result high] [dict get $result missing] \
        [linearity::span [dict get $result dnl] 1 5] \
        [linearity::span [linearity::inl [dict get $result transitions] 1 6] 1 6]
} {0 6 {} {0.0 0.0} {0.0 0.0}}
test linearity-analyse-2 {a skipped code is missing with DNL -1} {
    set result [linearity::analyse [sweep 0 6 skip_three]]
    list [dict get $result missing] [dict get [dict get $result dnl] 3] [dict get [dict get $result dnl] 4]
} {3 -1.0 0.0}
test linearity-analyse-3 {a wide code has DNL +0.5 and moves the INL after it} {
    set result [linearity::analyse [sweep 0 7 wide_two]]
    list [dict get [dict get $result dnl] 2] [dict get [dict get $result transitions] 3]
} {0.5 3.5}
test linearity-inl-1 {a wide code lifts the INL of the codes after it against the end line} {
    set result [linearity::analyse [sweep 0 7 wide_two]]
    set inl [linearity::inl [dict get $result transitions] 1 6]
    lmap k {1 3 6} {format %.3f [dict get $inl $k]}
} {0.000 0.300 0.000}
test linearity-inl-2 {no transition into the last code} -body {
    linearity::inl {1 0.0 2 1.0} 1 3
} -returnCodes error -match glob -result {*code 3*}
test linearity-inl-3 {an empty range} -body {
    linearity::inl {1 0.0 2 1.0} 2 2
} -returnCodes error -match glob -result {*no codes*}
test linearity-analyse-4 {reversals and conversions without valid are counted} {
    set result [linearity::analyse {{0 1 1} {0.25 2 1} {0.5 1 0} {0.75 3 1}}]
    list [dict get $result reversals] [dict get $result invalid]
} {1 1}
test linearity-analyse-5 {levels must rise} -body {
    linearity::analyse {{0 1 1} {0 2 1}}
} -returnCodes error -match glob -result {*do not rise*}
test linearity-analyse-6 {one level is no sweep} -body {
    linearity::analyse {{0 1 1}}
} -returnCodes error -match glob -result {*at least two*}

test linearity-span-1 {least and greatest, whichever code holds them} {
    list [linearity::span {1 -0.5 2 0.25 3 0.0} 1 3] [linearity::span {1 0.25 2 -0.5 3 0.0} 1 3]
} {{-0.5 0.25} {-0.5 0.25}}
test linearity-span-2 {codes outside the range are left out} {
    linearity::span {0 5.0 1 0.1 2 -0.1 9 -7.0} 1 2
} {-0.1 0.1}
test linearity-span-3 {no codes in range} -body {
    linearity::span {0 5.0} 1 2
} -returnCodes error -match glob -result {*no codes*}

test linearity-ranges-1 {runs of codes} {
    linearity::ranges {0 1019 1020 1021 1022}
} {0, 1019 to 1022}
test linearity-ranges-2 {none} {
    linearity::ranges {}
} none

# PARAMETERS
set figures {code_diff_lsb 0 offset_fitted 1 g 11.7 tau1_ns 33.1 shift_mv -0.56 ref_shift_mv -0.48 a2 6.4 tau2_ns 2.65 offset_mv -0.0013 gain 4 last 31}
test linearity-parameters-1 {figures by parameter name, the sweep's own ramp} {
    linearity::parameters $figures
} {G 11.7 TAU1_NS 33.1 SHIFT_MV -0.56 REF_SHIFT_MV -0.48 A2 6.4 TAU2_NS 2.65 OFFSET_MV -0.0013 GAIN 1 LAST 15}
test linearity-parameters-2 {no fitted offset} -body {
    linearity::parameters [dict replace $figures offset_fitted 0]
} -returnCodes error -match glob -result {*no offset*}
test linearity-parameters-3 {missing parameter} -body {
    linearity::parameters [dict remove $figures tau2_ns]
} -returnCodes error -match glob -result {*tau2_ns*}
test linearity-parameters-4 {missing reference shift} -body {
    linearity::parameters [dict remove $figures ref_shift_mv]
} -returnCodes error -match glob -result {*ref_shift_mv*}

# MODEL RUN
# A fast model reads floor(15 + level) in its window and over all 1024 counts.
test linearity-simulate-1 {the sweep's stimuli on the model} {
    set folder [makeDirectory linearityrun]
    set fast [dict merge [linearity::parameters $figures] {G 20.0 TAU1_NS 0.01 TAU2_NS 0.01 SHIFT_MV 0.0 OFFSET_MV 0.0}]
    set results [linearity::simulate $folder $fast {{-6.4 896 128 0 0 0} {-6.4 0 1024 0 0 0} {500.3 0 1024 0 0 0}}]
    removeDirectory linearityrun
    set results
} {{-6.4000 8 1 0 0} {-6.4000 8 1 0 0} {500.3000 515 1 0 0}}

# FULL-SCALE NOTE
set folder [makeDirectory linearitynote]
proc note {text} {
    set path [file join $::folder note.rst]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}
set rows "   * - Run\n     - Level (LSB)\n     - Window code\n     - Full code\n
   * - tt level=0.0\n     - 0\n     - 10\n     - 10\n     - 0\n
   * - ff_hot level=40.5\n     - 40.5\n     - 49\n     - 51\n     - 2\n
   * - ff_hot\n     - 0\n     - 9\n     - 11\n"
test linearity-record-1 {window and full codes by corner and level} {
    linearity::record [note $rows]
} {tt {0 {10 10}} ff_hot {40.5 {49 51} 0 {9 11}}}
# A named row wins over a plain corner row of the same level, in either order, and the
# first plain row wins over a later one.
test linearity-record-plain-1 {named row first} {
    linearity::record [note "   * - tt level=0\n     - 0\n     - 10\n     - 11\n\n   * - tt\n     - 0\n     - 12\n     - 13\n"]
} {tt {0 {10 11}}}
test linearity-record-plain-2 {plain row first} {
    linearity::record [note "   * - tt\n     - 0\n     - 12\n     - 13\n\n   * - tt level=0\n     - 0\n     - 10\n     - 11\n\n   * - tt\n     - 0\n     - 14\n     - 15\n"]
} {tt {0 {10 11}}}
test linearity-record-plain-3 {plain rows, first kept} {
    linearity::record [note "   * - ff_hot\n     - 0\n     - 11\n     - 12\n\n   * - ff_hot\n     - 0\n     - 14\n     - 15\n"]
} {ff_hot {0 {11 12}}}
test linearity-record-plain-4 {plain row with a garbled level} -body {
    linearity::record [note "   * - ff_hot\n     - dark\n     - 11\n     - 12\n"]
} -returnCodes error -match glob -result {*no level*}
test linearity-record-2 {a row cut short} -body {
    linearity::record [note "   * - tt level=0.0\n     - 0\n     - 10\n"]
} -returnCodes error -match glob -result {*cut short*}
test linearity-record-3 {a row without codes} -body {
    linearity::record [note "   * - tt level=0.0\n     - 0\n     - stopped\n     - -\n"]
} -returnCodes error -match glob -result {*no codes*}
test linearity-record-4 {no rows} -body {
    linearity::record [note "Full-scale conversions\n"]
} -returnCodes error -match glob -result {*no full-scale rows*}
test linearity-record-5 {missing note} -body {
    linearity::record [file join $folder none.rst]
} -returnCodes error -match glob -result {*cannot read*}
removeDirectory linearitynote

cleanupTests

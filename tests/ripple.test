package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. benches post ripple.tcl]

# A fine ramp of 1/8 LSB, ideal at count 998, 60 counts from 1023
set lsb 0.78125
set step [expr {$lsb/8}]

test ripple-1 {three fine steps later} {
    format %.4f [lindex [ripple_shift [trip::offset_mv 998 1 998 $step 1023 60] [trip::offset_mv 995 1 998 $step 1023 60] $lsb] 0]
} 0.3750
test ripple-2 {the same shift either way gives the same magnitude, opposite sign} {
    set later [ripple_shift 0.0 0.5 $lsb]
    set earlier [ripple_shift 0.5 0.0 $lsb]
    list [expr {[lindex $later 0] == [lindex $earlier 0]}] [expr {[lindex $later 1] > 0}] [expr {[lindex $earlier 1] < 0}]
} {1 1 1}
# A trip that moves 1.875 LSB must read so, not the two codes that rounding to whole codes
# would show for it.
test ripple-3 {1.875 LSB shift is not rounded} {
    format %.3f [lindex [ripple_shift [trip::offset_mv 1000 1 998 $step 1023 60] [trip::offset_mv 984.9 1 998 $step 1023 60] $lsb] 0]
} 1.875

# WORSE CASE
# Trips in mV about a clean trip of 0.2 mV: 0.6 LSB up against 0.3 LSB down, then 0.2 LSB up
# against 0.7 LSB down.
test ripple-4 {centred ripple worse} {
    lassign [ripple_worse 0.2 [expr {0.2 + 0.6*$lsb}] [expr {0.2 - 0.3*$lsb}] $lsb] worse centred droop
    list [format %.3f $worse] [format %.3f $centred] [format %.3f $droop]
} {0.600 0.600 0.300}
test ripple-5 {droop worse, a downward shift counts by its magnitude} {
    lassign [ripple_worse 0.2 [expr {0.2 + 0.2*$lsb}] [expr {0.2 - 0.7*$lsb}] $lsb] worse centred droop
    list [format %.3f $worse] [format %.3f $centred] [format %.3f $droop]
} {0.700 0.200 0.700}
test ripple-6 {no shift in either case} {
    ripple_worse 0.5 0.5 0.5 $lsb
} {0.0 0.0 0.0}

# FIGURES FROM A LOG
proc run_with {text} {
    set folder [makeDirectory ripplerun]
    set handle [open [file join $folder run.log] w]
    puts $handle $text
    close $handle
    set ::env(SIGNOFF_DIR) $folder
    set result [catch {exec tclsh benches/post/ripple.tcl 2>@1} output]
    removeDirectory ripplerun
    return [list $result $output]
}
proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
        return absent
    }
    return [format %.3f $value]
}

# code_N and valid_N lines of the conversions, in order, each with a decision
proc conversions {codes} {
    set text ""
    set index 0
    foreach code $codes {
        incr index
        append text "\ncode_$index = $code\nvalid_$index = 1.2"
    }
    return $text
}

# The testbench's ramps: conversion 1 at 3/8 LSB over 20 counts with its ideal at 1019, the
# others at 1/8 LSB over 22 counts. Conversion 1 stores 1015, four coarse steps (1.172 mV), so
# the bench moves the tracked ideal to 1023 - 11 + 12 - 3 = 1021, and the reference (conversion
# 2) stores 1012, nine fine steps (0.879 mV).
set common "zero_count = 1019\nstep_mv = 0.29296875\nfirst_count = 1023\nwindow_counts = 20\nlsb_mv = 0.78125\ntrack_zero_count = 1021\ntrack_step_mv = 0.09765625\ntrack_window_counts = 22"
set trips {trip_centring_mv trip_clean_mv trip_centred_mv trip_droop_mv trip_bounce_centred_mv trip_bounce_droop_mv}
set shifts {shift_centred_lsb shift_droop_lsb code_shift_lsb bounce_centred_lsb bounce_droop_lsb bounce_shift_lsb}

# Against the reference at 1012: vdd centred 5 steps later (0.625 LSB), vdd droop 2 earlier
# (0.25 LSB), vss centred 3 later (0.375 LSB), vss droop 7 earlier (0.875 LSB). Against
# conversion 1, or on its coarse step, every figure would differ.
test ripple-7 {known answer: centred worse on vdd, droop worse on vss} -body {
    lassign [run_with "$common[conversions {1015 1012 1007 1014 1009 1019}]"] result output
    list $result [lmap name $trips {figure $output $name}] [lmap name $shifts {figure $output $name}]
} -result {0 {1.172 0.879 1.367 0.684 1.172 0.195} {0.625 0.250 0.625 0.375 0.875 0.875}}
# vdd centred 2 later (0.25 LSB), vdd droop 9 later (1.125 LSB), vss centred 8 earlier
# (1 LSB), vss droop 1 later (0.125 LSB)
test ripple-8 {known answer: droop worse on vdd, centred worse on vss} -body {
    lassign [run_with "$common[conversions {1015 1012 1010 1003 1020 1011}]"] result output
    list $result [lmap name $shifts {figure $output $name}]
} -result {0 {0.250 1.125 1.125 1.000 0.125 1.000}}
test ripple-9 {shifts follow the reference, not conversion 1} -body {
    lassign [run_with "$common[conversions {1010 1014 1007 1014 1009 1019}]"] result output
    list $result [figure $output trip_centring_mv] [figure $output trip_clean_mv] [lmap name $shifts {figure $output $name}]
} -result {0 2.637 0.684 {0.875 0.000 0.875 0.625 0.625 0.625}}

# WINDOWS
test ripple-10 {1.25 LSB either way of the tracked window's middle reads} -body {
    lassign [run_with "$common[conversions {1015 1012 1002 1022 1012 1012}]"] result output
    list $result [figure $output shift_centred_lsb] [figure $output shift_droop_lsb] [figure $output bounce_shift_lsb]
} -result {0 1.250 1.250 0.000}
test ripple-11 {a tracked code past the tracked window fails} -body {
    run_with "$common[conversions {1015 1012 1012 1012 1012 1001}]"
} -match glob -result "1 *outside*"
test ripple-12 {conversion 1 reads its last coarse count} -body {
    lassign [run_with "$common[conversions {1004 1012 1012 1012 1012 1012}]"] result output
    list $result [figure $output trip_centring_mv] [figure $output code_shift_lsb]
} -result {0 4.395 0.000}
test ripple-13 {conversion 1 past its own window fails} -body {
    run_with "$common[conversions {1003 1012 1012 1012 1012 1012}]"
} -match glob -result "1 *outside*"

# NO DECISION
# lc_reg stores 0 with its flag set when the compare phase ends without a decision, and a
# decision at the first count is stale. Every conversion must refuse both, and a cleared flag.
test ripple-14 {a conversion without a decision fails, whichever it is} -body {
    set results {}
    foreach index {1 2 3 4 5 6} {
        foreach {code valid pattern} {0 1.2 *outside* 1023 1.2 *outside* 1012 0 {*no decision*}} {
            set codes [lreplace {1015 1012 1012 1012 1012 1012} $index-1 $index-1 $code]
            set text [string map [list "valid_$index = 1.2" "valid_$index = $valid"] "$common[conversions $codes]"]
            lassign [run_with $text] result output
            lappend results [expr {$result == 1 && [string match $pattern $output]}]
        }
    }
    lsort -unique $results
} -result 1

# MISSING AND GARBLED INPUT
test ripple-15 {a missing last conversion fails} -body {
    run_with "$common[conversions {1015 1012 1012 1012 1012}]"
} -match glob -result "1 *code_6*"
test ripple-16 {a garbled droop code fails} -body {
    run_with [string map {"code_4 = 1012" "code_4 = 10x12"} "$common[conversions {1015 1012 1012 1012 1012 1012}]"]
} -match glob -result "1 *code_4*"
test ripple-17 {a failed measure after a good one voids the figure} -body {
    run_with "$common[conversions {1015 1012 1012 1012 1012 1012}]\ncode_2 = failed"
} -match glob -result "1 *code_2*"
test ripple-18 {a missing tracked step fails} -body {
    run_with "[string map {"track_step_mv = 0.09765625\n" ""} $common][conversions {1015 1012 1012 1012 1012 1012}]"
} -match glob -result "1 *track_step_mv*"
test ripple-19 {a missing tracked zero count fails} -body {
    run_with "[string map {"track_zero_count = 1021\n" ""} $common][conversions {1015 1012 1012 1012 1012 1012}]"
} -match glob -result "1 *track_zero_count*"
test ripple-20 {no log fails} -body {
    set folder [makeDirectory ripplerun]
    set ::env(SIGNOFF_DIR) $folder
    set result [catch {exec tclsh benches/post/ripple.tcl 2>@1} output]
    removeDirectory ripplerun
    list $result $output
} -match glob -result "1 *no log*"

cleanupTests

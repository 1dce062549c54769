package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. benches post ripple.tcl]

# Fine ramp of the testbench: 1/8 LSB, ideal at count 998, 60 counts from 1023.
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
set common "zero_count = 998\nstep_mv = 0.09765625\nfirst_count = 1023\nwindow_counts = 60\nlsb_mv = 0.78125\ntrack_zero_count = 998\ntrack_window_counts = 60"

# Clean at count 990, centred on vdd 8 steps earlier (1 LSB), droop on vdd 3 steps later
# (0.375 LSB), centred on vss 4 steps later (0.5 LSB), droop on vss 2 steps earlier (0.25 LSB).
set bounce_quiet "code_4 = 986\nvalid_4 = 1.2\ncode_5 = 992\nvalid_5 = 1.2"
test ripple-7 {centred worse from a log} -body {
    lassign [run_with "$common\ncode_1 = 990\nvalid_1 = 1.2\ncode_2 = 998.0001\nvalid_2 = 1.2\ncode_3 = 987\nvalid_3 = 1.2\n$bounce_quiet"] result output
    list $result [figure $output code_shift_lsb] [figure $output shift_centred_lsb] [figure $output shift_droop_lsb] \
        [figure $output trip_clean_mv] [figure $output trip_centred_mv] [figure $output trip_droop_mv]
} -result {0 1.000 1.000 0.375 0.781 0.000 1.074}
# Clean at count 990, centred 2 steps later (0.25 LSB), droop 6 steps later (0.75 LSB).
test ripple-8 {droop worse from a log} -body {
    lassign [run_with "$common\ncode_1 = 990\nvalid_1 = 1.2\ncode_2 = 988\nvalid_2 = 1.2\ncode_3 = 984\nvalid_3 = 1.2\n$bounce_quiet"] result output
    list $result [figure $output code_shift_lsb] [figure $output shift_centred_lsb] [figure $output shift_droop_lsb]
} -result {0 0.750 0.250 0.750}

# GROUND BOUNCE
# The bounce figure takes conversions 4 and 5 alone, in both orders of the worse case, and the
# supply figure never sees them.
test ripple-15 {bounce centred worse, supply figure untouched} -body {
    lassign [run_with "$common\ncode_1 = 990\nvalid_1 = 1.2\ncode_2 = 989\nvalid_2 = 1.2\ncode_3 = 991\nvalid_3 = 1.2\ncode_4 = 1000\nvalid_4 = 1.2\ncode_5 = 988\nvalid_5 = 1.2"] result output
    list $result [figure $output bounce_shift_lsb] [figure $output bounce_centred_lsb] [figure $output bounce_droop_lsb] \
        [figure $output code_shift_lsb] [figure $output trip_bounce_centred_mv] [figure $output trip_bounce_droop_mv]
} -result {0 1.250 1.250 0.250 0.125 -0.195 0.977}
test ripple-16 {bounce droop worse} -body {
    lassign [run_with "$common\ncode_1 = 990\nvalid_1 = 1.2\ncode_2 = 990\nvalid_2 = 1.2\ncode_3 = 990\nvalid_3 = 1.2\ncode_4 = 991\nvalid_4 = 1.2\ncode_5 = 983\nvalid_5 = 1.2"] result output
    list $result [figure $output bounce_shift_lsb] [figure $output bounce_centred_lsb] [figure $output bounce_droop_lsb] \
        [figure $output code_shift_lsb]
} -result {0 0.875 0.125 0.875 0.000}
# A bounce conversion that stores the first count is a stale or false decision, never a shift.
test ripple-17 {a first-count code under bounce fails} -body {
    run_with "$common\ncode_1 = 990\nvalid_1 = 1.2\ncode_2 = 990\nvalid_2 = 1.2\ncode_3 = 990\nvalid_3 = 1.2\ncode_4 = 1023\nvalid_4 = 1.2\ncode_5 = 990\nvalid_5 = 1.2"
} -match glob -result "1 *outside*"
test ripple-18 {a missing bounce conversion fails} -body {
    run_with "$common\ncode_1 = 990\nvalid_1 = 1.2\ncode_2 = 990\nvalid_2 = 1.2\ncode_3 = 990\nvalid_3 = 1.2\ncode_4 = 990\nvalid_4 = 1.2"
} -match glob -result "1 *code_5*"

# TRACKED WINDOW
# The clean conversion trips at count 990 on a ramp whose ideal is at 1011 (21 steps up). The
# bench moves the later conversions' ideal to 1023 - 16 + 1011 - 990 = 1028, so the clean trip
# sits at count 1007 there. Codes 999 and 1015 are 8 steps later and earlier: 1 LSB each way.
set tracked "zero_count = 1011\nstep_mv = 0.09765625\nfirst_count = 1023\nwindow_counts = 48\nlsb_mv = 0.78125\ntrack_zero_count = 1028\ntrack_window_counts = 32"
test ripple-19 {tracked conversions take their own zero count} -body {
    lassign [run_with "$tracked\ncode_1 = 990\nvalid_1 = 1.2\ncode_2 = 999\nvalid_2 = 1.2\ncode_3 = 1007\nvalid_3 = 1.2\ncode_4 = 1015\nvalid_4 = 1.2\ncode_5 = 1007\nvalid_5 = 1.2"] result output
    list $result [figure $output trip_clean_mv] [figure $output trip_centred_mv] [figure $output shift_centred_lsb] \
        [figure $output shift_droop_lsb] [figure $output bounce_centred_lsb] [figure $output trip_bounce_centred_mv]
} -result {0 2.051 2.832 1.000 0.000 1.000 1.270}
test ripple-20 {a tracked code past its shorter window fails} -body {
    run_with "$tracked\ncode_1 = 990\nvalid_1 = 1.2\ncode_2 = 991\nvalid_2 = 1.2\ncode_3 = 1007\nvalid_3 = 1.2\ncode_4 = 1007\nvalid_4 = 1.2\ncode_5 = 1007\nvalid_5 = 1.2"
} -match glob -result "1 *outside*"
test ripple-21 {a missing tracked zero count fails} -body {
    run_with "zero_count = 1011\nstep_mv = 0.09765625\nfirst_count = 1023\nwindow_counts = 48\nlsb_mv = 0.78125\ntrack_window_counts = 32\ncode_1 = 990\nvalid_1 = 1.2\ncode_2 = 999\nvalid_2 = 1.2\ncode_3 = 1007\nvalid_3 = 1.2\ncode_4 = 1015\nvalid_4 = 1.2\ncode_5 = 1007\nvalid_5 = 1.2"
} -match glob -result "1 *track_zero_count*"

# MISSING AND GARBLED INPUT
test ripple-9 {a missing droop conversion fails} -body {
    run_with "$common\ncode_1 = 983\nvalid_1 = 1.2\ncode_2 = 983\nvalid_2 = 1.2\n$bounce_quiet"
} -match glob -result "1 *code_3*"
test ripple-10 {a garbled droop code fails} -body {
    run_with "$common\ncode_1 = 983\nvalid_1 = 1.2\ncode_2 = 983\nvalid_2 = 1.2\ncode_3 = 98x3\nvalid_3 = 1.2\n$bounce_quiet"
} -match glob -result "1 *code_3*"
test ripple-11 {a failed measure after a good one voids the figure} -body {
    run_with "$common\ncode_1 = 983\nvalid_1 = 1.2\ncode_2 = 983\nvalid_2 = 1.2\ncode_3 = 983\ncode_3 = failed\nvalid_3 = 1.2\n$bounce_quiet"
} -match glob -result "1 *code_3*"
test ripple-12 {a trip outside the fine ramp fails} -body {
    run_with "$common\ncode_1 = 983\nvalid_1 = 1.2\ncode_2 = 1023\nvalid_2 = 1.2\ncode_3 = 983\nvalid_3 = 1.2\n$bounce_quiet"
} -match glob -result "1 *outside*"
test ripple-13 {no decision in the droop conversion fails} -body {
    run_with "$common\ncode_1 = 983\nvalid_1 = 1.2\ncode_2 = 983\nvalid_2 = 1.2\ncode_3 = 0\nvalid_3 = 0\n$bounce_quiet"
} -match glob -result "1 *no decision*"
test ripple-14 {no log fails} -body {
    set folder [makeDirectory ripplerun]
    set ::env(SIGNOFF_DIR) $folder
    set result [catch {exec tclsh benches/post/ripple.tcl 2>@1} output]
    removeDirectory ripplerun
    list $result $output
} -match glob -result "1 *no log*"

cleanupTests

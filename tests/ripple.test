package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. benches post ripple.tcl]

set lsb 0.78125
set step [expr {$lsb/16}]

test ripple-1 {three fine steps later} {
    format %.4f [lindex [ripple_shift [trip::offset_mv 983 1 983 $step 1023 80] [trip::offset_mv 980 1 983 $step 1023 80] $lsb] 0]
} 0.1875
test ripple-2 {the same shift either way gives the same magnitude, opposite sign} {
    set later [ripple_shift 0.0 0.5 $lsb]
    set earlier [ripple_shift 0.5 0.0 $lsb]
    list [expr {[lindex $later 0] == [lindex $earlier 0]}] [expr {[lindex $later 1] > 0}] [expr {[lindex $earlier 1] < 0}]
} {1 1 1}
# A trip that moves 1.8 LSB must read 1.8, not the one code that rounding
# to whole codes can show for it.
test ripple-3 {1.8 LSB shift is not rounded} {
    format %.3f [lindex [ripple_shift [trip::offset_mv 1000 1 983 $step 1023 80] [trip::offset_mv 971.2 1 983 $step 1023 80] $lsb] 0]
} 1.812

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
set common "zero_count = 983\nstep_mv = 0.048828125\nfirst_count = 1023\nwindow_counts = 80\nlsb_mv = 0.78125"
test ripple-4 {figures from a log} -body {
    run_with "$common\ncode_1 = 983\nvalid_1 = 1.2\ncode_2 = 967.0001\nvalid_2 = 1.2"
} -match glob -result "0 *code_shift_lsb = 1.0*"
test ripple-5 {a missing conversion fails} -body {
    run_with "$common\ncode_1 = 983\nvalid_1 = 1.2"
} -match glob -result "1 *code_2*"
test ripple-6 {a trip outside the fine ramp fails} -body {
    run_with "$common\ncode_1 = 983\nvalid_1 = 1.2\ncode_2 = 1023\nvalid_2 = 1.2"
} -match glob -result "1 *outside*"

cleanupTests

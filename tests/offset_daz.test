package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches post offset_daz.tcl]

# Fine ramp of 1/8 LSB of 0.78125 mV, zero at count 40, window of 45 counts from 51.
set step [expr {0.78125/8}]

# RESIDUALS
test offset_daz-1 {both trips at the zero} {
    offset_daz::residuals 16 1 0 40 40 40 $step 51 45
} {0.0 0.0 0.0}
# Reference 3 counts past zero, signal 5: code 35 - 37 + 16 = 14.
test offset_daz-2 {later signal trip: positive analog offsets, negative digital residual} {
    lmap value [offset_daz::residuals 14 1 0 37 35 40 $step 51 45] {format %.4f $value}
} {0.2930 0.4883 -0.1953}
test offset_daz-3 {earlier signal trip: the digital residual changes sign} {
    lmap value [offset_daz::residuals 18.0002 1 0 37 39 40 $step 51 45] {format %.4f $value}
} {0.2930 0.0977 0.1953}
test offset_daz-4 {a flagged conversion fails, never zero} -body {
    offset_daz::residuals 16 1 1 40 40 40 $step 51 45
} -returnCodes error -match glob -result {*flag*}
test offset_daz-5 {an invalid conversion fails} -body {
    offset_daz::residuals 16 0 0 40 40 40 $step 51 45
} -returnCodes error -match glob -result {*without valid*}
test offset_daz-6 {reference trip on the first count} -body {
    offset_daz::residuals 16 1 0 51 51 40 $step 51 45
} -returnCodes error -match glob -result {*outside*}
test offset_daz-7 {signal trip past the window} -body {
    offset_daz::residuals 16 1 0 6 6 40 $step 51 45
} -returnCodes error -match glob -result {*outside*}
test offset_daz-8 {a code that is not the counts' difference} -body {
    offset_daz::residuals 17 1 0 37 37 40 $step 51 45
} -returnCodes error -match glob -result {*difference 16*}
test offset_daz-9 {garbled count} -body {
    offset_daz::residuals 16 1 0 3x 37 40 $step 51 45
} -returnCodes error -match glob -result {*not a number*}

# FIGURES FROM A LOG
proc offset_daz_run {text} {
    global root
    set folder [makeDirectory offsetdazrun]
    set handle [open [file join $folder run.log] w]
    puts $handle $text
    close $handle
    set ::env(SIGNOFF_DIR) $folder
    set code [catch {exec tclsh [file join $root benches post offset_daz.tcl] 2>@1} output]
    removeDirectory offsetdazrun
    return [list $code $output]
}
set log "ref_count = 3.600000e+01\nsig_count = 3.700000e+01\ncode_1 = 1.700000e+01\nvalid_1 = 1.2\nflag_1 = 0\nzero_count = 40\nfirst_count = 51\nwindow_counts = 45\nstep_mv = 0.09765625"
test offset_daz-10 {figures from a log} -body {
    offset_daz_run $log
} -result "0 {ref_offset_mv = 0.390625\nsig_offset_mv = 0.29296875\ndaz_residual_mv = 0.09765625}"
test offset_daz-11 {a raised flag fails the run} -body {
    offset_daz_run [string map {"flag_1 = 0" "flag_1 = 1.2"} $log]
} -match glob -result "1 *flag*"
test offset_daz-12 {a missing flag fails} -body {
    offset_daz_run [string map {"flag_1 = 0\n" ""} $log]
} -match glob -result "1 *flag_1*"
test offset_daz-13 {a failed trip measure fails} -body {
    offset_daz_run "$log\nsig_count = failed"
} -match glob -result "1 *sig_count*"

cleanupTests

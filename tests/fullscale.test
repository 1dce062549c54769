package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. benches post fullscale.tcl]

# COMPARISON
test fullscale-1 {an early trip of the full conversion reads positive} {fullscale::compare 13 1 22 1} 9
test fullscale-2 {a late trip reads negative, so the order of the codes counts} {fullscale::compare 22 1 13 1} -9
test fullscale-3 {codes are rounded before the difference} {fullscale::compare 13.0004 1 13.9998 1} 1
test fullscale-4 {no decision in the window fails} -body {fullscale::compare 13 0 13 1} -returnCodes error -match glob -result {*without a decision*}
test fullscale-5 {no decision in the full conversion fails} -body {fullscale::compare 13 1 0 0} -returnCodes error -match glob -result {*without a decision*}
test fullscale-6 {a code that is no number fails} -body {fullscale::compare nan 1 13 1} -returnCodes error -match glob -result {*not a number*}

# FROM A LOG
proc run_with {text} {
    set folder [makeDirectory fullscalerun]
    set handle [open [file join $folder run.log] w]
    puts $handle $text
    close $handle
    set ::env(SIGNOFF_DIR) $folder
    set result [catch {exec tclsh benches/post/fullscale.tcl 2>@1} output]
    removeDirectory fullscalerun
    return "$result $output"
}
test fullscale-7 {black pixel, full conversion two counts early} -body {
    run_with "level_lsb = 0\ncode_window = 13\nvalid_window = 1.2\ncode_full = 15\nvalid_full = 1.2"
} -match glob -result "0 *full_shift_lsb = 2\ncode_diff_lsb = 2"
test fullscale-8 {the ideal code after the delay count} -body {
    run_with "level_lsb = 40.5\ncode_window = 52\nvalid_window = 1.2\ncode_full = 52\nvalid_full = 1.2"
} -match glob -result "0 ideal_after_delay = [expr {55 - $::conv::delay_count}]*code_diff_lsb = 0"
test fullscale-9 {a missing code fails} -body {
    run_with "level_lsb = 0\ncode_window = 13\nvalid_window = 1.2\nvalid_full = 1.2"
} -match glob -result "1 *code_full*"
test fullscale-10 {a failed measure fails} -body {
    run_with "level_lsb = 0\ncode_window = 13\nvalid_window = 1.2\ncode_full = failed\nvalid_full = 1.2"
} -match glob -result "1 *code_full*"

cleanupTests

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches post refwin.tcl]

# DISTANCES
# Window of 20 counts from 19, as at gain 1: counts 19 down to 0.
test refwin-1 {trip inside the window} {refwin::distances 11 8 19 20} {8 11}
test refwin-2 {a later trip is nearer the last count} {
    list [refwin::distances 3 16 19 20] [refwin::distances 16 3 19 20]
} {{16 3} {3 16}}
test refwin-3 {trip on the first count} {refwin::distances 19 0 19 20} {0 19}
test refwin-4 {trip on the last count} {refwin::distances 0 19 19 20} {19 0}
test refwin-5 {trip in the tail reads the held count, beyond the last end} {refwin::distances 11 26 35 25} {26 -2}
test refwin-6 {count one off its clock} -body {
    refwin::distances 12 8 19 20
} -returnCodes error -match glob -result {*counter shows 11*}
test refwin-7 {count read a clock late} -body {
    refwin::distances 10 8 19 20
} -returnCodes error -match glob -result {*counter shows 11*}
test refwin-8 {window past count 0} -body {
    refwin::distances 11 8 19 21
} -returnCodes error -match glob -result {*past count 0*}
test refwin-9 {garbled count} -body {
    refwin::distances 1x 8 19 20
} -returnCodes error -match glob -result {*not a whole count*}
test refwin-10 {count between steps} -body {
    refwin::distances 11.4 8 19 20
} -returnCodes error -match glob -result {*not a whole count*}
test refwin-11 {decision before the window} -body {
    refwin::distances 19 -1 19 20
} -returnCodes error -match glob -result {*before the window*}

# FLAG
test refwin-12 {flag agrees with the first count and the tail} {
    list [refwin::check_flag 1 0 20] [refwin::check_flag 1 21 20] [refwin::check_flag 0 19 20] [refwin::check_flag 0 1 20]
} {{} {} {} {}}
test refwin-13 {a flag inside the window is a misread} -body {
    refwin::check_flag 1 8 20
} -returnCodes error -match glob -result {*flag 1*}
test refwin-14 {no flag in the tail is a misread} -body {
    refwin::check_flag 0 20 20
} -returnCodes error -match glob -result {*flag 0*}

# DARK CODE
test refwin-15 {dark code against the pedestal, both sides} {
    list [refwin::dark_error 16 1] [refwin::dark_error 15.0002 1] [refwin::dark_error 18 1]
} {0 1 2}
test refwin-16 {no valid is a miss} {refwin::dark_error 16 0} 1024

# FIGURES FROM A LOG
proc refwin_run {text} {
    global root
    set folder [makeDirectory refwinrun]
    set handle [open [file join $folder run.log] w]
    puts $handle $text
    close $handle
    set ::env(SIGNOFF_DIR) $folder
    set code [catch {exec tclsh [file join $root benches post refwin.tcl] 2>@1} output]
    removeDirectory refwinrun
    return [list $code $output]
}
set log "ref_count = 2.300000e+01\nref_clock = 1.2e+01\nref_first_count = 35\nref_len_counts = 25\ncode_1 = 1.700000e+01\nvalid_1 = 1.2\nflag_1 = 0\nlast_step = 31"
test refwin-17 {figures at gain 4} -body {
    refwin_run $log
} -result "0 {ref_past_zero = 8\nref_to_first = 12\nref_to_last = 12\nref_flagged = 0\ndark_code_err_lsb = 1}"
test refwin-18 {a missing trip fails} -body {
    refwin_run [string map {"ref_count = 2.300000e+01\n" ""} $log]
} -match glob -result "1 *ref_count*"
test refwin-19 {a failed measure of the trip fails} -body {
    refwin_run "$log\nref_clock = failed"
} -match glob -result "1 *ref_clock*"
test refwin-20 {a missing flag fails} -body {
    refwin_run [string map {"flag_1 = 0\n" ""} $log]
} -match glob -result "1 *flag_1*"
test refwin-21 {a flag with a trip inside the window fails} -body {
    refwin_run [string map {"flag_1 = 0" "flag_1 = 1.2"} $log]
} -match glob -result "1 *flag 1*"

cleanupTests

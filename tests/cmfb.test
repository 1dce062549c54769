package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. benches post cmfb.tcl]

set cases [file join [file dirname [info script]] cases]

# Figure value from evaluated lines, or "absent".
proc figure {lines name} {
    foreach line $lines {
        if {[regexp "^$name = (\\S+)\$" $line -> value]} {
            return $value
        }
    }
    return absent
}

proc voided {lines} {
    llength [lsearch -all $lines {cmfb margin voided*}]
}

# KNOWN-ANSWER LOOPS
# Two-pole loops of 40 dB with the driver loaded (ZY = 0.3 + j f/50 MHz), so that either
# injection alone reads a different loop. Both states hold the same 60 degree loop.
test cmfb-1 {60 degree two-pole loop in both states} {
    set lines [cmfb::evaluate [file join $cases cmfb_pm60]]
    list [expr {abs([figure $lines pm_deg] - 60) <= 1}] [expr {abs([figure $lines pm_az_deg] - 60) <= 1}] \
        [expr {abs([figure $lines pm_conv_deg] - 60) <= 1}] [voided $lines]
} {1 1 1 0}
test cmfb-2 {unity crossing and low-frequency gain of the 60 degree loop} {
    set lines [cmfb::evaluate [file join $cases cmfb_pm60]]
    list [expr {abs([figure $lines ugf_conv_mhz]/86.01 - 1) < 0.01}] [figure $lines loop_dc_conv_db] \
        [expr {abs([figure $lines ugf_az_mhz]/86.01 - 1) < 0.01}] [figure $lines loop_dc_az_db]
} {1 40.00 1 40.00}
test cmfb-3 {operating point of the good run, inputs printed} {
    set lines [cmfb::evaluate [file join $cases cmfb_pm60]]
    list [figure $lines cm_err_az_mv] [figure $lines tail_conv_ua] [figure $lines inp_conv_mv] \
        [figure $lines in2n_az_mv]
} {1.00 16.000 800.00 756.00}

# WORSE STATE
# 45 against 60 degrees with the auto-zero state worse, 60 against 52 with the conversion
# state worse: pm_deg follows the worse one in either order.
test cmfb-4 {auto-zero state worse} {
    set lines [cmfb::evaluate [file join $cases cmfb_az_worse]]
    list [expr {round([figure $lines pm_deg])}] [expr {round([figure $lines pm_az_deg])}] \
        [expr {round([figure $lines pm_conv_deg])}] [voided $lines]
} {45 45 60 0}
test cmfb-5 {conversion state worse} {
    set lines [cmfb::evaluate [file join $cases cmfb_conv_worse]]
    list [expr {round([figure $lines pm_deg])}] [expr {round([figure $lines pm_az_deg])}] \
        [expr {round([figure $lines pm_conv_deg])}] [voided $lines]
} {52 60 52 0}

# LOOPS THAT MUST FAIL
# Each case spoils one state only, and the other state's margin still reads 60.
test cmfb-6 {inverted loop in the auto-zero state reads 0 with the sign named} {
    set lines [cmfb::evaluate [file join $cases cmfb_inverted]]
    list [figure $lines pm_deg] [figure $lines pm_az_deg] [expr {round([figure $lines pm_conv_deg])}] \
        [llength [lsearch -all $lines {*in the az state*negative-feedback*}]]
} {0.00 0.00 60 1}
test cmfb-7 {conversion loop below unity gain everywhere} {
    set lines [cmfb::evaluate [file join $cases cmfb_below_unity]]
    list [figure $lines pm_deg] [figure $lines pm_conv_deg] [figure $lines ugf_conv_mhz] \
        [llength [lsearch -all $lines {*in the conv state*never*}]]
} {0.00 0.00 absent 1}
test cmfb-8 {auto-zero output common mode 25 mV above vcmo} {
    set lines [cmfb::evaluate [file join $cases cmfb_cm_off]]
    list [figure $lines pm_deg] [figure $lines cm_err_az_mv] [figure $lines cm_err_conv_mv] [voided $lines]
} {0.00 25.00 1.00 1}
test cmfb-9 {conversion tail 15% low} {
    set lines [cmfb::evaluate [file join $cases cmfb_tail_low]]
    list [figure $lines pm_deg] [figure $lines tail_conv_ua] [figure $lines tail_az_ua] [voided $lines]
} {0.00 13.600 16.000 1}

# OPERATING-POINT WINDOWS
# Within the windows the margin stands, outside them on either side it is voided.
proc judge_op {outp outn meter} {
    set voltage [cmfb::read_ac [file join $::cases cmfb_pm60 cmfb_conv_tv.dat] 2]
    set current [cmfb::read_ac [file join $::cases cmfb_pm60 cmfb_conv_ti.dat] 1]
    set op [dict create vcmo 0.7 outp $outp outn $outn meter $meter]
    lassign [cmfb::judge $op [cmfb::loop_gain $voltage $current]] figures reasons
    return [list [expr {round([dict get $figures pm_deg])}] [llength $reasons]]
}
test cmfb-10 {common mode 15 mV high or low passes} {
    list [judge_op 0.716 0.714 2e-6] [judge_op 0.686 0.684 2e-6]
} {{60 0} {60 0}}
test cmfb-11 {common mode 25 mV low fails like 25 mV high} {
    judge_op 0.676 0.674 2e-6
} {0 1}
test cmfb-12 {tail 5% off either way passes, 15% high fails} {
    list [judge_op 0.7 0.7 1.9e-6] [judge_op 0.7 0.7 2.1e-6] [judge_op 0.7 0.7 2.3e-6]
} {{60 0} {60 0} {0 1}}

# WORST CROSSING
test cmfb-13 {smallest margin picked in either order} {
    list [cmfb::worst {{1e8 62.0} {3e8 48.0}}] [cmfb::worst {{1e8 48.0} {3e8 62.0}}]
} {{3e8 48.0} {1e8 48.0}}
test cmfb-14 {phase unwrapped past -180 gives a negative margin} {
    # |T| falls from 2 to 0.5 across 1 to 4 Hz while the phase turns -170 to -190.
    set loop {}
    foreach frequency {1 2 4} magnitude {2 1 0.5} degrees {-170 -180 -190} {
        set radians [expr {$degrees*acos(-1)/180}]
        lappend loop [list $frequency [expr {$magnitude*cos($radians)}] [expr {$magnitude*sin($radians)}]]
    }
    set crossing [lindex [cmfb::crossings $loop] 0]
    format %.1f [lindex $crossing 1]
} 0.0
test cmfb-15 {phase turning to -200 at the crossing} {
    set loop {}
    foreach frequency {1 2 4} magnitude {2 1 0.5} degrees {-90 -200 -250} {
        set radians [expr {$degrees*acos(-1)/180}]
        lappend loop [list $frequency [expr {$magnitude*cos($radians)}] [expr {$magnitude*sin($radians)}]]
    }
    format %.1f [lindex [cmfb::crossings $loop] 0 1]
} -20.0

# MISSING AND GARBLED INPUT
test cmfb-16 {missing current run of the conversion state} -body {
    cmfb::evaluate [file join $cases cmfb_missing]
} -returnCodes error -match glob -result {no data file*cmfb_conv_ti.dat}
test cmfb-17 {auto-zero current run cut off mid-line} -body {
    cmfb::evaluate [file join $cases cmfb_garbled]
} -returnCodes error -match glob -result {*columns*}
test cmfb-18 {operating point with a row missing} -body {
    set path [makeFile " 0 0.7\n 1 0.7\n 2 0.7\n 3 0.8\n 4 0.8\n 5 0.75\n 6 0.75" op.dat]
    cmfb::read_op $path
} -returnCodes error -match glob -result {*7 rows, not 8*} -cleanup {removeFile op.dat}
test cmfb-19 {a value that is not a number} -body {
    set path [makeFile " 0 0.7\n 1 0.7\n 2 0.7\n 3 0.8\n 4 nan\n 5 0.75\n 6 0.75\n 7 2e-6" op.dat]
    cmfb::read_op $path
} -returnCodes error -match glob -result {*not a number*} -cleanup {removeFile op.dat}
test cmfb-20 {the two runs on different frequencies} -body {
    cmfb::loop_gain {{1 1 0 1 0} {2 1 0 1 0}} {{1 0.5 0} {3 0.5 0}}
} -returnCodes error -match glob -result {*disagree*}
test cmfb-21 {no run folder from signoff} -body {
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
    set code [catch {exec tclsh [file join [file dirname [info script]] .. benches post cmfb.tcl]} message]
    array set ::env $saved
    list $code [string match *SIGNOFF_DIR* $message]
} -result {1 1}

test cmfb-22 {a folder in the single-state layout fails} -body {
    set folder [makeDirectory onestate]
    foreach kind {op tv ti} {
        file copy [file join $cases cmfb_pm60 cmfb_conv_$kind.dat] [file join $folder cmfb_$kind.dat]
    }
    cmfb::evaluate $folder
} -returnCodes error -match glob -result {no data file*cmfb_az_op.dat} -cleanup {removeDirectory onestate}
test cmfb-23 {figure names take the state before the unit} {
    list [cmfb::state_name pm_deg az] [cmfb::state_name loop_dc_db conv] [cmfb::state_name in2p_mv az]
} {pm_az_deg loop_dc_conv_db in2p_az_mv}
test cmfb-24 {pm_deg is printed once, last} {
    set lines [cmfb::evaluate [file join $cases cmfb_az_worse]]
    list [llength [lsearch -all $lines {pm_deg = *}]] [string match {pm_deg = *} [lindex $lines end]]
} {1 1}

# tcltest alone exits 0 whatever fails.
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]

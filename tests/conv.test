package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. benches post conv.tcl]

# IDEAL CODES
test conv-ideal-1 {level between steps} {conv::ideal 500.3} 515
test conv-ideal-2 {brighter pixel gives a larger code} {expr {[conv::ideal 960.7] - [conv::ideal 40.5]}} 920
test conv-ideal-3 {black pixel reads the pedestal} {conv::ideal 0.2} 15
test conv-ideal-4 {level beyond the ramp} -body {conv::ideal 1200} -returnCodes error -match glob -result {*outside*}
test conv-ideal-5 {pixel above its reset level, inside the pedestal} {conv::ideal -6.4} 8
test conv-ideal-6 {pixel above the pedestal} -body {conv::ideal -15.5} -returnCodes error -match glob -result {*outside*}

# JUDGING
test conv-judge-1 {all within tolerance after the delay count} {
    conv::judge {40.5 500.3 960.7} {54 514 974} {1 1 1} 1
} {3 0}
test conv-judge-2 {worst error picked whichever level holds it} {
    list [conv::judge {40.5 500.3 960.7} {54 511 973} {1 1 1} 1] \
         [conv::judge {960.7 500.3 40.5} {973 511 54} {1 1 1} 1]
} {{2 3} {2 3}}
test conv-judge-3 {delay count taken off, not added} {
    conv::judge {500.3} {516} {1} 1
} {1 2}
test conv-judge-4 {a conversion without valid misses} {
    conv::judge {40.5 500.3} {54 514} {1 0} 1
} {1 1024}
test conv-judge-5 {unpaired input} -body {
    conv::judge {40.5 500.3} {54} {1 1} 1
} -returnCodes error -match glob -result {*pair*}

# IDEAL CODES WITH THE RAMP'S LAST STEP
test conv-last-1 {last step 15 is the base ramp} {
    list [conv::ideal 500.3 15] [conv::ideal 960.7 15] [conv::ideal 40.5 15]
} {515 975 55}
# Step ceil(1023 - 31 - 500.3) = 492 is counted as 531.
test conv-last-2 {last step 31 moves every base code up 16} {
    list [conv::ideal 500.3 31] [conv::ideal 960.7 31] [conv::ideal 40.5 31] [conv::ideal 0 31]
} {531 991 71 31}
test conv-last-3 {a pixel above its reset level inside the longer ramp} {conv::ideal -20.5 31} 10
test conv-last-4 {beyond the top of the longer ramp} -body {conv::ideal 995 31} -returnCodes error -match glob -result {*outside*}
test conv-last-5 {a fractional last step} -body {conv::ideal 500.3 15.5} -returnCodes error -match glob -result {*not a count*}

# IDEAL CODES IN DIGITAL AUTO-ZERO
# Base code of the level, less the base code of the dark level, plus 16.
test conv-daz-1 {gain 1, last 15} {
    list [conv::ideal_daz 960.7 15] [conv::ideal_daz 500.3 15] [conv::ideal_daz 40.5 15]
} {976 516 56}
test conv-daz-2 {gain 4, last 31: 531 - 31 + 16} {
    list [conv::ideal_daz 960.7 31] [conv::ideal_daz 500.3 31] [conv::ideal_daz 40.5 31]
} {976 516 56}
# 100 mV below reset is 128 LSB at gain 1 and 512 LSB at gain 4.
test conv-daz-3 {the same 100 mV at gains 1 and 4} {
    list [conv::ideal_daz [expr {0.1/(0.8/1024)}] 15] [conv::ideal_daz [expr {0.1/(0.8/1024/4)}] 31]
} {144 528}
test conv-daz-4 {dark and 5 mV above reset at gain 1} {
    list [conv::ideal_daz 0.2 15] [conv::ideal_daz -6.4 15]
} {16 9}
test conv-daz-5 {saturated at both ends, never wrapped} {
    list [conv::ideal_daz 1008 15] [conv::ideal_daz -20.5 31] [conv::ideal_daz 1006.9 15]
} {1023 0 1022}
test conv-daz-6 {no delay count in digital auto-zero} {
    list [conv::target 500.3 15 1 4] [conv::target 500.3 15 0 4]
} {516 511}

# JUDGING BY MODE
test conv-mode-1 {digital auto-zero codes against their own ideals} {
    conv::judge {960.7 500.3 40.5} {976 517 56} {1 1 1} 4 {0 0 0} {1 1 1} 15
} {3 1}
test conv-mode-2 {a base code judged as digital auto-zero misses by the delay} {
    conv::judge {500.3} {511} {1} 4 {0} {1} 15
} {0 5}
test conv-mode-3 {a flagged conversion is a miss} {
    conv::judge {960.7 500.3 40.5} {976 516 56} {1 1 1} 4 {0 1 0} {1 1 1} 15
} {2 1024}
test conv-mode-4 {worst picked in both orders, modes mixed} {
    list [conv::judge {40.5 500.3} {51 519} {1 1} 4 {0 0} {0 1} 15] \
         [conv::judge {500.3 40.5} {519 51} {1 1} 4 {0 0} {1 0} 15]
} {{1 3} {1 3}}
test conv-mode-5 {gain 4 ramp: the daz ideal holds, the base ideal moves} {
    list [conv::judge {500.3} {516} {1} 4 {0} {1} 31] [conv::judge {500.3} {527} {1} 4 {0} {0} 31]
} {{1 0} {1 0}}
test conv-mode-6 {modes that do not pair up} -body {
    conv::judge {40.5 500.3} {54 514} {1 1} 4 {0 0} {1} 15
} -returnCodes error -match glob -result {*pair*}
test conv-mode-7 {a mode that is neither} -body {conv::mode 0.5} -returnCodes error -match glob -result {*neither*}

# READING THE RUN
proc run_with {text} {
    set folder [makeDirectory convrun]
    set handle [open [file join $folder run.log] w]
    puts $handle $text
    close $handle
    set ::env(SIGNOFF_DIR) $folder
    set result [catch {exec tclsh benches/post/conv.tcl 2>@1} output]
    removeDirectory convrun
    return [list $result $output]
}
# Codes one off the ideal less the product's own delay count.
set delay $conv::delay_count
set base_modes "daz_1 = 0\ndaz_2 = 0\ndaz_3 = 0\nflag_1 = 0\nflag_2 = 0\nflag_3 = 0\nlast_step = 15"
test conv-main-1 {figures from a log} -body {
    lindex [run_with "level_1 = 960.7\nlevel_2 = 500.3\nlevel_3 = 40.5\ncode_1 = [expr {975 - $delay}].0002\ncode_2 = [expr {515 - $delay - 1}].9999\ncode_3 = [expr {55 - $delay}]\nvalid_1 = 1.2\nvalid_2 = 1.2\nvalid_3 = 1.2\n$base_modes"] 1
} -match glob -result "*ideal_1 = 975*ideal_2 = 515*ideal_3 = 55*levels_ok = 3*code_err_lsb = 0*"
test conv-main-2 {a missing code fails} -body {
    run_with "level_1 = 960.7\nlevel_2 = 500.3\nlevel_3 = 40.5\ncode_1 = 974\ncode_3 = 54\nvalid_1 = 1.2\nvalid_2 = 1.2\nvalid_3 = 1.2"
} -match glob -result "1 *code_2*"
test conv-main-3 {a failed measure voids the figure} -body {
    run_with "level_1 = 960.7\nlevel_2 = 500.3\nlevel_3 = 40.5\ncode_1 = 974\ncode_2 = 514\ncode_2 = failed\ncode_3 = 54\nvalid_1 = 1.2\nvalid_2 = 1.2\nvalid_3 = 1.2"
} -match glob -result "1 *code_2*"
set daz_log "level_1 = 960.7\nlevel_2 = 500.3\nlevel_3 = 40.5\ncode_1 = 976\ncode_2 = 517\ncode_3 = 56\nvalid_1 = 1.2\nvalid_2 = 1.2\nvalid_3 = 1.2\ndaz_1 = 1\ndaz_2 = 1\ndaz_3 = 1"
test conv-main-5 {digital auto-zero figures from a log} -body {
    run_with "$daz_log\nflag_1 = 0\nflag_2 = 1.2e-9\nflag_3 = 0\nlast_step = 31"
} -match glob -result "0 *ideal_1 = 976*ideal_2 = 516*ideal_3 = 56*levels_ok = 3*code_err_lsb = 1*"
test conv-main-6 {a raised flag is a miss} -body {
    run_with "$daz_log\nflag_1 = 0\nflag_2 = 1.2\nflag_3 = 0\nlast_step = 31"
} -match glob -result "0 *levels_ok = 2*code_err_lsb = 1024*"
test conv-main-7 {a missing flag fails} -body {
    run_with "$daz_log\nflag_1 = 0\nflag_3 = 0\nlast_step = 31"
} -match glob -result "1 *flag_2*"
test conv-main-8 {a garbled flag fails} -body {
    run_with "$daz_log\nflag_1 = 0\nflag_2 = high\nflag_3 = 0\nlast_step = 31"
} -match glob -result "1 *flag_2*"
test conv-main-9 {a missing last step fails} -body {
    run_with "$daz_log\nflag_1 = 0\nflag_2 = 0\nflag_3 = 0"
} -match glob -result "1 *last_step*"
test conv-main-10 {a garbled last step fails} -body {
    run_with "$daz_log\nflag_1 = 0\nflag_2 = 0\nflag_3 = 0\nlast_step = 31\nlast_step = failed"
} -match glob -result "1 *last_step*"
test conv-main-11 {a missing mode fails} -body {
    run_with [string map {"daz_3 = 1" ""} "$daz_log\nflag_1 = 0\nflag_2 = 0\nflag_3 = 0\nlast_step = 31"]
} -match glob -result "1 *daz_3*"
test conv-main-12 {the base log reads its delay count, the daz log does not} -body {
    lindex [run_with "[string map {"daz_1 = 1" "daz_1 = 0"} $daz_log]\nflag_1 = 0\nflag_2 = 0\nflag_3 = 0\nlast_step = 15"] 1
} -match glob -result "*ideal_1 = 975*ideal_2 = 516*levels_ok = 2*code_err_lsb = 5*"
test conv-main-4 {no log at all fails} -body {
    set ::env(SIGNOFF_DIR) [makeDirectory emptyrun]
    set result [catch {exec tclsh benches/post/conv.tcl 2>@1} output]
    removeDirectory emptyrun
    list $result $output
} -match glob -result "1 *no log*"

cleanupTests

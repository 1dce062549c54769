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
test conv-main-1 {figures from a log} -body {
    lindex [run_with "level_1 = 960.7\nlevel_2 = 500.3\nlevel_3 = 40.5\ncode_1 = [expr {975 - $delay}].0002\ncode_2 = [expr {515 - $delay - 1}].9999\ncode_3 = [expr {55 - $delay}]\nvalid_1 = 1.2\nvalid_2 = 1.2\nvalid_3 = 1.2"] 1
} -match glob -result "*levels_ok = 3*code_err_lsb = 0*"
test conv-main-2 {a missing code fails} -body {
    run_with "level_1 = 960.7\nlevel_2 = 500.3\nlevel_3 = 40.5\ncode_1 = 974\ncode_3 = 54\nvalid_1 = 1.2\nvalid_2 = 1.2\nvalid_3 = 1.2"
} -match glob -result "1 *code_2*"
test conv-main-3 {a failed measure voids the figure} -body {
    run_with "level_1 = 960.7\nlevel_2 = 500.3\nlevel_3 = 40.5\ncode_1 = 974\ncode_2 = 514\ncode_2 = failed\ncode_3 = 54\nvalid_1 = 1.2\nvalid_2 = 1.2\nvalid_3 = 1.2"
} -match glob -result "1 *code_2*"
test conv-main-4 {no log at all fails} -body {
    set ::env(SIGNOFF_DIR) [makeDirectory emptyrun]
    set result [catch {exec tclsh benches/post/conv.tcl 2>@1} output]
    removeDirectory emptyrun
    list $result $output
} -match glob -result "1 *no log*"

cleanupTests

package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. benches post noise.tcl]

# kT/C of Cs and Cr alone: 300 fF on a 358 fF node at 85 C is 198 uV.
test noise-1 {sampled term alone} {
    format %.0f [lindex [noise::total_uv 0.0 30.0 300e-15 358e-15 128e-15 25.0 85] 2]
} 198
test noise-2 {cooler and the term falls as the root of temperature} {
    format %.1f [lindex [noise::total_uv 0.0 30.0 300e-15 358e-15 128e-15 25.0 27] 2]
} 181.6
# 1 mV rms at the output over a gain of 100 is 10 uV, counted twice.
test noise-3 {circuit noise referred through the gain, twice} {
    format %.2f [lindex [noise::total_uv 1e-3 100.0 300e-15 358e-15 128e-15 25.0 27] 1]
} 14.14
test noise-4 {Caz kT/C referred through the gain ahead of it} {
    format %.2f [lindex [noise::total_uv 0.0 100.0 300e-15 358e-15 100e-15 20.0 27] 3]
} 14.39
test noise-5 {terms add in power} {
    lassign [noise::total_uv 2e-3 100.0 300e-15 358e-15 100e-15 20.0 27] total circuit sampled autozero
    expr {abs($total - sqrt($circuit**2 + $sampled**2 + $autozero**2)) < 1e-9}
} 1
test noise-6 {a node smaller than Cs is garbled} -body {
    noise::total_uv 0.0 30.0 300e-15 200e-15 128e-15 25.0 27
} -returnCodes error -match glob -result {*at least Cs*}
test noise-7 {a garbled figure} -body {
    noise::total_uv nan 30.0 300e-15 358e-15 128e-15 25.0 27
} -returnCodes error -match glob -result {*not a number*}
test noise-8 {a missing figure fails the script} -body {
    set folder [makeDirectory noiserun]
    set handle [open [file join $folder run.log] w]
    puts $handle "onoise_v = 1e-4\ngain_out = 100\ncs_f = 3e-13\ncnode_f = 3.6e-13"
    close $handle
    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_TEMP) 27
    set result [catch {exec tclsh benches/post/noise.tcl 2>@1} output]
    removeDirectory noiserun
    list $result $output
} -match glob -result {1 *cin2_f*}

test noise-9 {figures from a log at the run's temperature} -body {
    set folder [makeDirectory noiserun]
    set handle [open [file join $folder run.log] w]
    puts $handle "onoise_v = 0\ngain_out = 100\ncs_f = 3e-13\ncnode_f = 3.58e-13\ncin2_f = 1e-13\ngain_in2 = 1e6"
    close $handle
    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_TEMP) 85
    set result [catch {exec tclsh benches/post/noise.tcl 2>@1} output]
    removeDirectory noiserun
    list $result [regexp {vn_uv = 198\.} $output]
} -result {0 1}
test noise-10 {no temperature fails} -body {
    set folder [makeDirectory noiserun]
    set handle [open [file join $folder run.log] w]
    puts $handle "onoise_v = 0\ngain_out = 100\ncs_f = 3e-13\ncnode_f = 3.58e-13\ncin2_f = 1e-13\ngain_in2 = 1e6"
    close $handle
    set ::env(SIGNOFF_DIR) $folder
    unset -nocomplain ::env(SIGNOFF_TEMP)
    set result [catch {exec tclsh benches/post/noise.tcl 2>@1} output]
    removeDirectory noiserun
    list $result $output
} -match glob -result {1 *SIGNOFF_TEMP*}

cleanupTests

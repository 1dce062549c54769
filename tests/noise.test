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
# DIGITAL AUTO-ZERO
# 2 mV rms over a gain of 100, twice, with 300 fF on a 358 fF node at 27 C: 28.28 and 181.57 uV.
test noise-daz-1 {known answer} {
    lmap value [noise::daz_uv 2e-3 100.0 300e-15 358e-15 27] {format %.2f $value}
} {183.76 28.28 181.57}
test noise-daz-2 {Cs counted twice is as large as both sides of the base mode} {
    expr {abs([lindex [noise::daz_uv 0.0 30.0 300e-15 358e-15 85] 2] - [lindex [noise::total_uv 0.0 30.0 300e-15 358e-15 128e-15 25.0 85] 2]) < 1e-9}
} 1
test noise-daz-3 {half the Cs on the same node doubles the sampled term} {
    format %.3f [expr {[lindex [noise::daz_uv 0.0 30.0 150e-15 358e-15 27] 2]/[lindex [noise::daz_uv 0.0 30.0 300e-15 358e-15 27] 2]}]
} 2.000
test noise-daz-4 {Caz's term drops out of the base estimate} {
    lassign [noise::total_uv 2e-3 100.0 300e-15 358e-15 100e-15 20.0 27] total circuit sampled autozero
    expr {abs([lindex [noise::daz_uv 2e-3 100.0 300e-15 358e-15 27] 0] - sqrt($total**2 - $autozero**2)) < 1e-9}
} 1
test noise-daz-5 {a node smaller than Cs is garbled} -body {
    noise::daz_uv 0.0 30.0 300e-15 200e-15 27
} -returnCodes error -match glob -result {*at least Cs*}
test noise-daz-6 {a garbled figure} -body {
    noise::daz_uv 1e-3 nan 300e-15 358e-15 27
} -returnCodes error -match glob -result {*not a number*}

# NODE CAPACITANCES
# 358 fF at 100 kHz has a susceptance of 2 pi 1e5 358e-15 = 224.94 nS.
set b358 [expr {2*acos(-1)*1e5*358e-15}]
test noise-8 {a 358 fF node at 100 kHz} {
    format %.2f [expr {1e15*[noise::capacitance $b358 1e5]}]
} 358.00
test noise-9 {the same susceptance at half the frequency is twice the capacitance} {
    format %.2f [expr {1e15*[noise::capacitance $b358 5e4]}]
} 716.00
test noise-10 {Cs from the division, Caz node on its own} {
    lassign [noise::capacitances 0.838 $b358 [expr {$b358/2.8}] 1e5] cs cnode cin2
    list [format %.1f [expr {$cs*1e15}]] [format %.1f [expr {$cnode*1e15}]] [format %.1f [expr {$cin2*1e15}]]
} {300.0 358.0 127.9}
test noise-11 {an inductive node fails} -body {
    noise::capacitance [expr {-$b358}] 1e5
} -returnCodes error -match glob -result {*not capacitive*}
test noise-12 {an open node fails} -body {
    noise::capacitance 0 1e5
} -returnCodes error -match glob -result {*not capacitive*}
test noise-13 {a division above 1 fails} -body {
    noise::capacitances 1.2 $b358 $b358 1e5
} -returnCodes error -match glob -result {*division*}
test noise-14 {a garbled susceptance fails} -body {
    noise::capacitances 0.838 2.2x-7 $b358 1e5
} -returnCodes error -match glob -result {*not a number*}

# FIGURES FROM A LOG
proc run_with {text temp} {
    set folder [makeDirectory noiserun]
    set handle [open [file join $folder run.log] w]
    puts $handle $text
    close $handle
    set ::env(SIGNOFF_DIR) $folder
    if {$temp eq ""} {
        unset -nocomplain ::env(SIGNOFF_TEMP)
    } else {
        set ::env(SIGNOFF_TEMP) $temp
    }
    set result [catch {exec tclsh benches/post/noise.tcl 2>@1} output]
    removeDirectory noiserun
    return [list $result $output]
}
set good "onoise_v = 0\ngain_out = 100\ngain_in2 = 1e6\ndivision = 0.838\ninp_susceptance_s = $b358\nin2p_susceptance_s = $b358\nmeter_freq_hz = 1e5"

test noise-15 {a missing figure fails the script} -body {
    run_with [join [lrange [split $good \n] 0 end-1] \n] 27
} -match glob -result {1 *meter_freq_hz*}
test noise-16 {figures from a log at the run's temperature} -body {
    lassign [run_with $good 85] result output
    list $result [regexp {vn_uv = 198\.} $output] [regexp {cs_ff = 300\.0} $output] [regexp {cnode_ff = 358\.0} $output]
} -result {0 1 1 1}
# A second stage gain of 2 leaves Caz's 83.1 uV in the base estimate, not in digital auto-zero.
test noise-19 {both estimates from a log} -body {
    lassign [run_with [string map {"gain_in2 = 1e6" "gain_in2 = 2"} $good] 85] result output
    list $result [regexp {vn_uv = 215\.0} $output] [regexp {vn_daz_uv = 198\.3} $output]
} -result {0 1 1}
test noise-17 {no temperature fails} -body {
    run_with $good ""
} -match glob -result {1 *SIGNOFF_TEMP*}
test noise-18 {a failed meter voids its figure} -body {
    run_with "$good\nin2p_susceptance_s = failed" 27
} -match glob -result {1 *in2p_susceptance_s*}

cleanupTests

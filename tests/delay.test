package require tcltest 2
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set script [file join $root benches post delay.tcl]
set cases [file join $root tests cases]
source $script

# RC STAIRCASE
# A 1 LSB staircase every 10 ns with 100 ps edges through a first-order RC, in closed form.
# o2p - o2n is five times the RC output less the trip level.
proc rc_samples {tau trip} {
    set lsb 0.78125e-3
    set period 10e-9
    set edge 100e-12
    set base 0.3
    set first 20e-9
    set samples {}
    for {set i 0} {$i <= 8400} {incr i} {
        set t [expr {$i * 0.05e-9}]
        set ramp $base
        set output $base
        for {set k 0} {$k < 40} {incr k} {
            set start [expr {$first + $k * $period}]
            if {$t <= $start} break
            set x [expr {$t - $start}]
            set ramp [expr {$ramp + $lsb * min($x, $edge) / $edge}]
            set rise [expr {$x - $tau * (1 - exp(-$x / $tau))}]
            set late [expr {$x - $edge}]
            set fall [expr {$late > 0 ? $late - $tau * (1 - exp(-$late / $tau)) : 0}]
            set output [expr {$output + $lsb / $edge * ($rise - $fall)}]
        }
        lappend samples [list $t $ramp [expr {0.8 + 2.5 * ($output - $trip)}] [expr {0.8 - 2.5 * ($output - $trip)}]]
    }
    return $samples
}

# Trip level at a fraction of step 20 plus an offset, both in LSB.
proc trip_level {fraction offset} {
    expr {0.3 + (20 + $fraction + $offset) * 0.78125e-3}
}

proc write_run {folder samples trip {columns 4}} {
    file mkdir $folder
    set channel [open [file join $folder delay_wave.txt] w]
    foreach sample $samples {
        lassign $sample t ramp plus minus
        if {$columns == 6} {
            puts $channel [format "%.6e %.9e %.6e %.9e %.6e %.9e" $t $ramp $t $plus $t $minus]
        } else {
            puts $channel [format "%.6e %.9e %.9e %.9e" $t $ramp $plus $minus]
        }
    }
    close $channel
    set channel [open [file join $folder delay_trip.txt] w]
    puts $channel "trip = $trip"
    close $channel
}

# Runs the script as signoff does and returns {exit_code output}.
proc run_post {folder args} {
    global root script
    set saved [pwd]
    cd $root
    set ::env(SIGNOFF_DIR) $folder
    set code [catch {exec tclsh $script {*}$args 2>@1} output]
    cd $saved
    return [list $code $output]
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)$" $output -> value]} {
        error "no $name in: $output"
    }
    return $value
}

# Runs go to a scratch folder of their own, never into the project.
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] delay_test_[pid]]
file mkdir $work

# KNOWN ANSWER
set index 0
foreach fraction {0.1 0.5 0.9} {
    foreach offset {-0.5 0 0.5} {
        incr index
        test delay-rc-$index "tau 8 ns, trip at $fraction of a step, offset $offset LSB" -body {
            set folder [file join $work rc$index]
            set trip [trip_level $fraction $offset]
            write_run $folder [rc_samples 8e-9 $trip] $trip
            lassign [run_post $folder 2.0] code output
            set delay [figure $output delay_ns]
            set deviation [figure $output delay_dev_ns]
            list $code [expr {abs($delay - 8.0) <= 1.5}] [expr {abs($deviation - ($delay - 2.0)) < 1e-3}]
        } -result {0 1 1}
    }
}

test delay-tau4 "a 4 ns RC reads half the delay" -body {
    set folder [file join $work tau4]
    set trip [trip_level 0.5 0]
    write_run $folder [rc_samples 4e-9 $trip] $trip
    lassign [run_post $folder 0] code output
    set delay [figure $output delay_ns]
    list $code [expr {$delay > 2.5 && $delay < 5.5}]
} -result {0 1}

test delay-wrdata "six wrdata columns read as four" -body {
    set trip [trip_level 0.5 0]
    set samples [rc_samples 8e-9 $trip]
    write_run [file join $work four] $samples $trip 4
    write_run [file join $work six] $samples $trip 6
    set four [figure [lindex [run_post [file join $work four] 0] 1] delay_ns]
    set six [figure [lindex [run_post [file join $work six] 0] 1] delay_ns]
    expr {abs($four - $six) < 1e-3}
} -result 1

test delay-first-crossing "a later recrossing does not move the delay" -body {
    set trip [trip_level 0.5 0]
    set samples [rc_samples 8e-9 $trip]
    set crossing [delay::zero_crossing [lmap s $samples {list [lindex $s 0] [lindex $s 1] [expr {[lindex $s 2] - [lindex $s 3]}]}]]
    set glitched {}
    foreach sample $samples {
        lassign $sample t ramp plus minus
        if {$t > $crossing + 20e-9 && $t < $crossing + 40e-9} {
            set plus [expr {$minus - 0.01}]
        }
        lappend glitched [list $t $ramp $plus $minus]
    }
    set clean [figure [lindex [run_post [file join $work rc5] 0] 1] delay_ns]
    set folder [file join $work glitch]
    write_run $folder $glitched $trip
    set delay [figure [lindex [run_post $folder 0] 1] delay_ns]
    expr {abs($delay - $clean) < 1e-3}
} -result 1

test delay-small "stored staircase with a straight o2p - o2n reads 8 ns" -body {
    lassign [run_post [file join $cases delay_small] 2.5] code output
    list $code [figure $output delay_ns] [figure $output delay_dev_ns]
} -result {0 8.0000 5.5000}

# MUST FAIL
test delay-swapped "swapped o2p and o2n fail" -body {
    set trip [trip_level 0.5 0]
    set swapped [lmap s [rc_samples 8e-9 $trip] {list [lindex $s 0] [lindex $s 1] [lindex $s 3] [lindex $s 2]}]
    set folder [file join $work swapped]
    write_run $folder $swapped $trip
    lindex [run_post $folder 0] 0
} -result 1

test delay-trip-outside "a trip level above the staircase fails" -body {
    set trip [trip_level 0.5 0]
    set folder [file join $work outside]
    write_run $folder [rc_samples 8e-9 $trip] [expr {$trip + 0.1}]
    lindex [run_post $folder 0] 0
} -result 1

test delay-missing-wave "a missing staircase record fails" -body {
    set folder [file join $work empty]
    file mkdir $folder
    set channel [open [file join $folder delay_trip.txt] w]
    puts $channel "trip = 0.3"
    close $channel
    lindex [run_post $folder 0] 0
} -result 1

test delay-missing-trip "a missing trip record fails" -body {
    set trip [trip_level 0.5 0]
    set folder [file join $work notrip]
    write_run $folder [rc_samples 8e-9 $trip] $trip
    file delete [file join $folder delay_trip.txt]
    lindex [run_post $folder 0] 0
} -result 1

test delay-missing-nominal "no nominal delay fails after printing delay_ns" -body {
    set trip [trip_level 0.5 0]
    set folder [file join $work nonominal]
    write_run $folder [rc_samples 8e-9 $trip] $trip
    set saved $delay::nominal_file
    lassign [run_post $folder] code output
    list [expr {[file exists [file join $root $saved]] || $code == 1}] [regexp {delay_ns = } $output]
} -result {1 1}

foreach name {garbled_number garbled_columns garbled_trip flat_ramp} {
    test delay-$name "stored case $name fails" -body {
        lindex [run_post [file join $cases delay_$name] 0] 0
    } -result 1
}

test delay-no-folder "SIGNOFF_DIR unset fails" -body {
    set saved [pwd]
    cd $root
    set code [catch {exec env -u SIGNOFF_DIR tclsh $script 0 2>@1}]
    cd $saved
    set code
} -result 1

# DECK GEOMETRY
# The slow ramp resolves the trip to 1/16 LSB and covers 3 LSB either side of the
# ideal trip after the 4 clocks that the trip search skips. The 1 LSB ramp starts
# where the second stage's output sits at its limit and runs on past the trip.
proc deck_params {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set found {}
    foreach {- name value} [regexp -all -inline {(\w+)=(\{[^\}]*\}|\S+)} [join [regexp -all -inline -line {^\.param .*$} $text]]] {
        dict set found $name $value
    }
    return $found
}
set deck [deck_params [file join $root benches delay.sp]]
regexp {^\{lsb/(\d+)\}$} [dict get $deck fine] -> division

test delay-deck-fine "slow ramp of 1/16 LSB a clock or slower" -body {
    expr {$division >= 16}
} -result 1

# Four sigma of the worst corner's offset (2.7 LSB at ff_hot) either side of the mean
# analog trip, about 0.9 LSB past the ideal, after the four clocks the search skips.
test delay-deck-first "slow window four sigma either side of the mean trip" -body {
    set zero [dict get $deck zero1]
    set last [expr {1023 - [dict get $deck window1] + 1}]
    list [expr {1023 - $zero - 4 >= (2.7 - 0.9) * $division}] [expr {$zero - $last >= (0.9 + 2.7) * $division}]
} -result {1 1}

test delay-deck-second "1 LSB window from 32 LSB below to 8 LSB above the ideal trip" -body {
    set zero [dict get $deck zero2]
    set last [expr {1023 - [dict get $deck window2] + 1}]
    list [expr {1023 - $zero >= 32}] [expr {$zero - $last >= 8}]
} -result {1 1}

file delete -force $work
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]

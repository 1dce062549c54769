package require tcltest
namespace import ::tcltest::*

set script [file normalize [file join [file dirname [info script]] .. benches post ripple_phase.tcl]]
source $script

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] ripple_phase_test_[pid]]
file mkdir $scratch
configure -tmpdir $scratch

proc write {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle $text
    close $handle
}

set command {signoff sim signoff/liftcolumn.toml ripple -j 3 --corner ff_hot --samples 2 --at edge=0,2.5n --out build/runs/ripple_phase}

proc fake_log {root {failures ""}} {
    set text "\$ $::command\n"
    append text "ripple ff_hot edge=0.0 mismatch: code_1=500..501(sigma 0.7), code_shift_lsb=0.5..0.625(sigma 0.09)\n"
    append text "ripple ff_hot edge=2.5n mismatch: $failures\n"
    append text "row ripple_shift, met: 0.875 LSB (at most 1) at ff_hot edge=2.5n sample 1; 3 values from 0.5 to 0.875\n"
    append text "Not a sign-off. Schematic of sg13g2_buf_2, lc_sample, lc_gain2, lc_latch, lc_bias; runs in $root/spec\n"
    write [file join $root ripple_phase.log] $text
    return [file join $root ripple_phase.log]
}

# A sample as signoff leaves it: run.log always, post.log only after a clean ngspice run.
proc fake_sample {root name {post ""}} {
    set folder [file join $root spec ripple $name]
    write [file join $folder run.log] "Circuit: * run at ff, 1.32 v, 85 c"
    if {$post ne ""} {
        write [file join $folder post.log] $post
    }
}

proc shifts {centred droop {extra ""}} {
    return "trip_clean_mv = 0.1\nshift_centred_lsb = $centred\nshift_droop_lsb = $droop\ncode_shift_lsb = [expr {max($centred, $droop)}]$extra"
}

# The worst centred shift comes from sample 2 and the worst droop from sample 1.
proc fake_sweep {root} {
    fake_sample $root ff_hot_edge_0.0_sample_1 [shifts 0.25 0.625]
    fake_sample $root ff_hot_edge_0.0_sample_2 [shifts 0.5 0.375]
    fake_sample $root ff_hot_edge_2.5n_sample_1 [shifts 0.875 0.125]
    fake_sample $root ff_hot_edge_2.5n_sample_2
    return [fake_log $root "1 of 2 runs failed: ngspice: timestep too small; see spec/ripple/ff_hot_edge_2.5n_sample_2/run.log"]
}

test ripple_phase-1 {worst of each figure, a failed sample listed} -setup {
    set root [makeDirectory sweep]
    set log [ripple_phase::read_log [fake_sweep $root]]
} -body {
    ripple_phase::rows $log $root
} -cleanup {
    removeDirectory sweep
} -result {{0 {2 of 2} 0.500 0.625 0.625 none} {2.5 {1 of 2} 0.875 0.125 0.875 {sample 2 failed}}}

test ripple_phase-2 {worst picked with the samples in the other order} -setup {
    set root [makeDirectory sweep]
    fake_sweep $root
    fake_sample $root ff_hot_edge_0.0_sample_1 [shifts 0.5 0.375]
    fake_sample $root ff_hot_edge_0.0_sample_2 [shifts 0.25 0.625]
    set log [ripple_phase::read_log [file join $root ripple_phase.log]]
} -body {
    lindex [ripple_phase::rows $log $root] 0
} -cleanup {
    removeDirectory sweep
} -result {0 {2 of 2} 0.500 0.625 0.625 none}

test ripple_phase-3 {a missing sample and one whose post script stopped} -setup {
    set root [makeDirectory sweep]
    fake_sweep $root
    file delete -force [file join $root spec ripple ff_hot_edge_0.0_sample_2]
    fake_sample $root ff_hot_edge_2.5n_sample_1 "ripple: figure code_4 is missing or not a number"
    set log [ripple_phase::read_log [file join $root ripple_phase.log]]
} -body {
    ripple_phase::rows $log $root
} -cleanup {
    removeDirectory sweep
} -result {{0 {1 of 2} 0.250 0.625 0.625 {sample 2 missing}} {2.5 {0 of 2} none none none {sample 1 failed, sample 2 failed}}}

test ripple_phase-4 {bounce figures read when the testbench prints them} -setup {
    set root [makeDirectory sweep]
    fake_sweep $root
    fake_sample $root ff_hot_edge_0.0_sample_1 [shifts 0.25 0.625 "\nbounce_centred_lsb = 0.125\nbounce_droop_lsb = 0.75\nbounce_shift_lsb = 0.75"]
    set log [ripple_phase::read_log [file join $root ripple_phase.log]]
} -body {
    ripple_phase::rows $log $root
} -cleanup {
    removeDirectory sweep
} -result {{0 {2 of 2} 0.500 0.625 0.625 0.125 0.750 0.750 none} {2.5 {1 of 2} 0.875 0.125 0.875 none none none {sample 2 failed}}}

test ripple_phase-5 {note names the command, the netlists and the failure} -setup {
    set root [makeDirectory sweep]
    set log [fake_sweep $root]
    set note [file join $root ripple_phase.rst]
} -body {
    exec tclsh $script $note $log $root
    set handle [open $note]
    set text [read $handle]
    close $handle
    list [string match "*``$command``*" $text] \
        [string match "*lc_core simulated from its extracted layout*" $text] \
        [string match "*   \\* - 2.5\n     - 1 of 2\n*- sample 2 failed\n*" $text] \
        [string match "*timestep too small*" $text]
} -cleanup {
    removeDirectory sweep
} -result {1 1 1 1}

test ripple_phase-6 {garbled figure} -setup {
    set root [makeDirectory sweep]
    fake_sweep $root
    fake_sample $root ff_hot_edge_0.0_sample_2 [string map {0.375 0.3.75} [shifts 0.5 0.375]]
    set log [ripple_phase::read_log [file join $root ripple_phase.log]]
} -body {
    ripple_phase::rows $log $root
} -cleanup {
    removeDirectory sweep
} -returnCodes error -match glob -result {*post.log: shift_droop_lsb is '0.3.75'}

test ripple_phase-7 {figure that is not a number} -setup {
    set root [makeDirectory sweep]
    fake_sweep $root
    fake_sample $root ff_hot_edge_0.0_sample_2 [shifts 0.5 0.375 "\nbounce_shift_lsb = nan"]
    set log [ripple_phase::read_log [file join $root ripple_phase.log]]
} -body {
    ripple_phase::rows $log $root
} -cleanup {
    removeDirectory sweep
} -returnCodes error -match glob -result {*bounce_shift_lsb is 'nan'}

test ripple_phase-8 {missing log} -body {
    ripple_phase::read_log [file join $scratch nothing.log]
} -returnCodes error -match glob -result {no log at *}

test ripple_phase-9 {missing run folder} -setup {
    set root [makeDirectory sweep]
    set log [ripple_phase::read_log [fake_log $root]]
} -body {
    ripple_phase::rows $log [file join $root elsewhere]
} -cleanup {
    removeDirectory sweep
} -returnCodes error -match glob -result {no ripple runs under *}

test ripple_phase-10 {log without its command line} -setup {
    set root [makeDirectory sweep]
    write [file join $root ripple_phase.log] "ripple ff_hot edge=0.0 mismatch: code_shift_lsb=0.5"
} -body {
    ripple_phase::read_log [file join $root ripple_phase.log]
} -cleanup {
    removeDirectory sweep
} -returnCodes error -match glob -result {*first line does not name the command}

test ripple_phase-11 {log of a run that signoff did not finish} -setup {
    set root [makeDirectory sweep]
    write [file join $root ripple_phase.log] "\$ $command\nripple ff_hot edge=0.0 mismatch: code_shift_lsb=0.5"
} -body {
    ripple_phase::read_log [file join $root ripple_phase.log]
} -cleanup {
    removeDirectory sweep
} -returnCodes error -match glob -result {*signoff did not finish}

test ripple_phase-12 {run at an edge delay that the command did not ask for} -setup {
    set root [makeDirectory sweep]
    set log [ripple_phase::read_log [fake_sweep $root]]
    fake_sample $root ff_hot_edge_5n_sample_1 [shifts 0.5 0.375]
} -body {
    ripple_phase::rows $log $root
} -cleanup {
    removeDirectory sweep
} -returnCodes error -match glob -result {runs at edge delays that the command did not ask for*}

test ripple_phase-13 {script exits non-zero on a garbled figure} -setup {
    set root [makeDirectory sweep]
    set log [fake_sweep $root]
    fake_sample $root ff_hot_edge_2.5n_sample_1 [shifts 0.875 0.125 "\nshift_centred_lsb = 0.8x"]
} -body {
    list [catch {exec tclsh $script [file join $root note.rst] $log $root} message] $message
} -cleanup {
    removeDirectory sweep
} -match glob -result {1 {ripple_phase: *shift_centred_lsb is '0.8x'}}

test ripple_phase-14 {edge delays with their scale} -body {
    lmap text {0 0.0 2.5n 7.5e-9 5ns} {format %.3g [ripple_phase::seconds $text]}
} -result {0 0 2.5e-09 7.5e-09 5e-09}

cleanupTests
file delete -force $scratch

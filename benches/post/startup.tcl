# Start-up settling of the preamplifier's output common mode and the tail currents.

source [file join [file dirname [info script]] settle.tcl]

# Signals in the order the testbench writes them.
set names {out_cm preamp_tail gain2_tail}

proc startup_main {names} {
    lassign [settle::read_wrdata [file join [runlog::folder] startup.dat] [llength $names]] times values
    set worst 0
    foreach name $names signal $values {
        set time [settle::time $times $signal 0.02]
        puts "${name}_settle_us = [expr {$time*1e6}]"
        set worst [expr {max($worst, $time)}]
    }
    puts "settle_us = [expr {$worst*1e6}]"
}

if {[catch {startup_main $names} message]} {
    puts stderr "startup: $message"
    exit 1
}

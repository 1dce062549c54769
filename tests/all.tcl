# Runs every tests/*.test in its own tclsh and totals the tcltest counts.
# A file that crashes or prints no totals counts as one failure.

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

# KNOWN MISSES
# Cases that fail today and stay in. Each line: test name, then the reason.
set misses {}
if {[file exists tests/misses]} {
    set handle [open tests/misses]
    foreach line [split [read $handle] \n] {
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
        dict set misses [lindex $line 0] [lrange $line 1 end]
    }
    close $handle
}

set passed 0
set failed 0
set listed 0
foreach file [lsort [glob -nocomplain tests/*.test]] {
    set status [catch {exec tclsh $file 2>@1} output]
    puts $output
    set totals [regexp -all -inline {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output]
    if {[llength $totals] != 5} {
        puts "[file tail $file]: no totals, counted as one failure"
        incr failed
        continue
    }
    lassign $totals - total pass skip fail
    if {$skip > 0} {
        puts "[file tail $file]: $skip skipped, counted as failures"
        incr fail $skip
    }
    # Failed cases named in tests/misses are listed, not counted.
    foreach name [regexp -all -inline -line {^==== (\S+) .*FAILED} $output] {
        if {[string match "====*" $name]} continue
        if {[dict exists $misses $name]} {
            puts "listed miss: $name ([dict get $misses $name])"
            incr fail -1
            incr listed
        }
    }
    if {$status && [lindex $totals 4] == 0} {
        puts "[file tail $file]: exited non-zero, counted as one failure"
        set fail 1
    }
    incr passed $pass
    incr failed $fail
}

if {$listed} {puts "$listed listed misses"}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]

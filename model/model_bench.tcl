source [file join [file dirname [file normalize [info script]]] fit.tcl]

namespace eval bench {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable runs {}                    ;# {name cpu_s wall_s} of each child
}

# CPU TIME OF CHILDREN
# Tcl's exec waits for each child, so its CPU lands in this process's cutime and cstime.
proc bench::child_cpu {} {
    set handle [open /proc/self/stat]
    set stat [read $handle]
    close $handle
    set fields [split [string range $stat [expr {[string last ")" $stat] + 2}] end]]
    set ticks [exec getconf CLK_TCK]
    return [expr {([lindex $fields 13] + [lindex $fields 14]) / double($ticks)}]
}

proc bench::timed {name args} {
    variable runs
    set cpu [bench::child_cpu]
    set wall [clock milliseconds]
    set status [catch {exec {*}$args} message]
    lappend runs [list $name [expr {[bench::child_cpu] - $cpu}] \
        [expr {([clock milliseconds] - $wall) / 1000.0}]]
    if {$status} {
        error "$name failed: [lindex [split $message \n] end]"
    }
}

# SIMULATIONS
proc bench::ngspice {name deck} {
    variable root
    set folder [file join $::env(SIGNOFF_DIR) $name]
    file mkdir $folder
    set stdcells [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    set text [model::deck [file join $root $deck] $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) \
        $root $stdcells]
    set handle [open [file join $folder run.sp] w]
    puts -nonewline $handle $text
    close $handle
    set log [file join $folder run.log]
    bench::timed $name sh -c "cd '$folder' && ngspice -b run.sp >run.log 2>&1"
    set stop [model::stopped [model::read_text $log]]
    if {$stop ne ""} {
        error "$deck stopped at $::env(SIGNOFF_CORNER): $stop"
    }
    return [runlog::figures $log]
}

proc bench::icarus {parameters stimuli} {
    variable root
    set folder [file join $::env(SIGNOFF_DIR) icarus]
    file mkdir $folder
    set handle [open [file join $folder stimuli.txt] w]
    puts $handle [join $stimuli \n]
    close $handle
    bench::timed iverilog iverilog -g2012 -o [file join $folder model.vvp] \
        {*}[model::options $parameters] {*}[model::sources $root] >& [file join $folder build.log]
    bench::timed vvp sh -c "cd '$folder' && vvp -n model.vvp +stimuli=stimuli.txt >run.log 2>&1"
    return [model::read_text [file join $folder run.log]]
}

proc bench::main {} {
    variable runs
    foreach name {SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDDD PDK_ROOT} {
        if {![info exists ::env($name)]} {
            error "$name is not set"
        }
    }
    set wall [clock milliseconds]

    # BLOCK TESTBENCHES AND FIT
    set core [bench::ngspice core benches/blocks/core.sp]
    set back [bench::ngspice back benches/blocks/back.sp]
    set shift [bench::ngspice shift model/shift.sp]
    lassign [model::fit $core $back $shift] parameters complete

    # TRANSISTORS
    set column [bench::ngspice column model/column.sp]
    set transistor_codes [model::column_codes $column 3 $::env(SIGNOFF_VDDD)]
    set parameters [dict merge $parameters [model::ramp $column]]

    # MODEL ON THE SAME LEVELS, WINDOWS AND MODES
    lassign [runlog::require $column window_len reference_first reference_len] length first_count counts
    set stimuli {}
    foreach index {1 2 3} code $transistor_codes {
        lassign [runlog::require $column level_$index start_$index] level first
        lappend stimuli [list $level [expr {round($first)}] [expr {round($length)}] [lindex $code 4] \
            [expr {round($first_count)}] [expr {round($counts)}]]
    }
    set model_codes [model::model_codes [bench::icarus $parameters $stimuli] 3]

    # FIGURES
    # Without a fitted offset the model runs with none, and the difference stands as found.
    set diff [model::code_diff $model_codes $transistor_codes]
    if {!$complete} {
        puts "model: back.sp made no decision on its offset ramp, so the model ran without an offset"
    }
    puts "code_diff_lsb = $diff"
    puts "code_diff_base_lsb = [model::code_diff $model_codes $transistor_codes 0]"
    puts "code_diff_daz_lsb = [model::code_diff $model_codes $transistor_codes 1]"
    puts "offset_fitted = $complete"
    dict for {name value} $parameters {
        puts "[string tolower $name] = [format %.6g $value]"
    }
    foreach index {1 2 3} ours $model_codes theirs $transistor_codes {
        puts "daz_$index = [lindex $theirs 4]"
        puts "model_code_$index = [lindex $ours 1]"
        puts "model_flag_$index = [lindex $ours 3]"
        puts "column_code_$index = [lindex $theirs 1]"
        puts "column_flag_$index = [lindex $theirs 3]"
    }

    # CPU AND WALL TIME
    # The summary goes to run.log in ngspice's words as well, so that CI's CPU table,
    # which reads run.log in each testbench's folder, counts this testbench.
    set cpu 0.0
    set handle [open [file join $::env(SIGNOFF_DIR) run.log] w]
    foreach run $runs {
        lassign $run name seconds elapsed
        puts $handle [format "%s: cpu %.1f s, wall %.1f s" $name $seconds $elapsed]
        set cpu [expr {$cpu + $seconds}]
    }
    puts $handle "Total analysis time (seconds) = [format %.1f $cpu]"
    close $handle
    puts "cpu_s = [format %.1f $cpu]"
    puts "wall_s = [format %.1f [expr {([clock milliseconds] - $wall) / 1000.0}]]"
}

if {[catch bench::main message]} {
    puts stderr "model: $message"
    exit 1
}

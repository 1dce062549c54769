# Phase margin of the preamplifier's common-mode loop from a series voltage and a shunt
# current injection at the CMFB output (R. D. Middlebrook, "Measurement of loop gain in
# feedback systems", Int. J. Electronics, 1975).

source [file join [file dirname [info script]] runlog.tcl]

namespace eval cmfb {
    variable cm_window 0.020       ;# V, output common mode against vcmo
    variable tail_nominal 16e-6    ;# A
    variable tail_window 0.10
    variable tail_units 8          ;# the tail meter carries one unit
    variable sign_limit 45         ;# deg, largest low-frequency phase read as negative feedback
}

# WAVEFORM FILES

# Rows of a wrdata file, each a list of exactly columns finite numbers.
proc cmfb::read_rows {path columns} {
    if {![file readable $path]} {
        error "no data file at $path"
    }
    set handle [open $path]
    set text [string trim [read $handle]]
    close $handle
    set rows {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != $columns} {
            error "[file tail $path]: line has [llength $words] columns, not $columns: $line"
        }
        foreach word $words {
            if {![runlog::finite $word]} {
                error "[file tail $path]: $word is not a number"
            }
        }
        lappend rows $words
    }
    if {![llength $rows]} {
        error "[file tail $path] is empty"
    }
    return $rows
}

# Operating point as a dict, in the row order of the testbench: vcmo, outp, outn, inp, inn,
# in2p, in2n (V) and the tail meter (A).
proc cmfb::read_op {path} {
    set rows [cmfb::read_rows $path 2]
    set names {vcmo outp outn inp inn in2p in2n meter}
    if {[llength $rows] != [llength $names]} {
        error "[file tail $path] holds [llength $rows] rows, not [llength $names]"
    }
    set op {}
    set index 0
    foreach row $rows name $names {
        if {[lindex $row 0] != $index} {
            error "[file tail $path]: row $index is indexed [lindex $row 0]"
        }
        dict set op $name [lindex $row 1]
        incr index
    }
    return $op
}

# AC rows of complex signals: {frequency re1 im1 re2 im2 ...}. wrdata repeats the
# frequency before every signal, and each repeat must agree with the first.
proc cmfb::read_ac {path signals} {
    set rows {}
    set last 0
    foreach words [cmfb::read_rows $path [expr {3*$signals}]] {
        set frequency [lindex $words 0]
        if {$frequency <= $last} {
            error "[file tail $path]: frequency $frequency does not rise"
        }
        set row [list $frequency]
        for {set index 0} {$index < $signals} {incr index} {
            set base [expr {3*$index}]
            if {[lindex $words $base] != $frequency} {
                error "[file tail $path]: frequency columns disagree at $frequency"
            }
            lappend row [lindex $words [expr {$base + 1}]] [lindex $words [expr {$base + 2}]]
        }
        lappend rows $row
        set last $frequency
    }
    if {[llength $rows] < 20} {
        error "[file tail $path] holds [llength $rows] frequencies"
    }
    return $rows
}

# COMPLEX ARITHMETIC
# A complex number is a list {re im}.

proc cmfb::add {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar + $br}] [expr {$ai + $bi}]]
}

proc cmfb::mul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar*$br - $ai*$bi}] [expr {$ar*$bi + $ai*$br}]]
}

proc cmfb::div {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br*$br + $bi*$bi}]
    if {$norm == 0} {
        error "division by zero"
    }
    return [list [expr {($ar*$br + $ai*$bi)/$norm}] [expr {($ai*$br - $ar*$bi)/$norm}]]
}

proc cmfb::magnitude {a} {
    lassign $a re im
    return [expr {hypot($re, $im)}]
}

proc cmfb::angle {a} {
    lassign $a re im
    return [expr {atan2($im, $re)*180/acos(-1)}]
}

# LOOP GAIN
# Voltage run: Tv = -v(cmfb)/v(vgl). Current run, 1 A into vgl: i(Vinj) flows on into the
# CMFB side and the rest into the load gates, Ti = i/(1 - i). Then
# T = (Tv Ti - 1)/(Tv + Ti + 2), positive at low frequency for negative feedback.
proc cmfb::loop_gain {voltage_rows current_rows} {
    if {[llength $voltage_rows] != [llength $current_rows]} {
        error "the two injection runs hold different frequencies"
    }
    set loop {}
    foreach vrow $voltage_rows irow $current_rows {
        lassign $vrow frequency ar ai br bi
        lassign $irow other ir ii
        if {$other != $frequency} {
            error "the two injection runs disagree at $frequency Hz"
        }
        set tv [cmfb::div [list [expr {-$ar}] [expr {-$ai}]] [list $br $bi]]
        set ti [cmfb::div [list $ir $ii] [list [expr {1 - $ir}] [expr {-$ii}]]]
        set top [cmfb::add [cmfb::mul $tv $ti] {-1 0}]
        set bottom [cmfb::add [cmfb::add $tv $ti] {2 0}]
        lappend loop [list $frequency {*}[cmfb::div $top $bottom]]
    }
    return $loop
}

# Phase in degrees, unwrapped from the principal value at the lowest frequency.
proc cmfb::phases {loop} {
    set phases {}
    foreach row $loop {
        set angle [cmfb::angle [lrange $row 1 2]]
        if {![llength $phases]} {
            lappend phases $angle
            continue
        }
        set previous [lindex $phases end]
        set step [expr {$angle - $previous}]
        set step [expr {$step - 360*round($step/360.0)}]
        lappend phases [expr {$previous + $step}]
    }
    return $phases
}

# Every crossing of |T| = 1 as {frequency margin}, interpolated in log frequency.
# The margin is 180 - |phase|, so that a phase past -180 gives a negative margin.
proc cmfb::crossings {loop} {
    set phases [cmfb::phases $loop]
    set found {}
    for {set index 1} {$index < [llength $loop]} {incr index} {
        set low [lindex $loop [expr {$index - 1}]]
        set high [lindex $loop $index]
        set low_db [expr {20*log10([cmfb::magnitude [lrange $low 1 2]])}]
        set high_db [expr {20*log10([cmfb::magnitude [lrange $high 1 2]])}]
        if {($low_db > 0) == ($high_db > 0)} continue
        set fraction [expr {$low_db/($low_db - $high_db)}]
        set frequency [expr {[lindex $low 0]*pow([lindex $high 0]/[lindex $low 0], $fraction)}]
        set phase_low [lindex $phases [expr {$index - 1}]]
        set phase [expr {$phase_low + $fraction*([lindex $phases $index] - $phase_low)}]
        lappend found [list $frequency [expr {180 - abs($phase)}]]
    }
    return $found
}

# The crossing with the smallest margin.
proc cmfb::worst {crossings} {
    if {![llength $crossings]} {
        error "no crossing to judge"
    }
    set worst [lindex $crossings 0]
    foreach crossing $crossings {
        if {[lindex $crossing 1] < [lindex $worst 1]} {
            set worst $crossing
        }
    }
    return $worst
}

# JUDGING
# Figures as an ordered dict, and the reasons that void the margin. A voided margin reads 0.
proc cmfb::judge {op loop} {
    variable cm_window
    variable tail_nominal
    variable tail_window
    variable tail_units
    variable sign_limit
    set reasons {}
    set figures {}

    set cm_error [expr {([dict get $op outp] + [dict get $op outn])/2 - [dict get $op vcmo]}]
    dict set figures cm_err_mv [format %.2f [expr {$cm_error*1e3}]]
    if {abs($cm_error) > $cm_window} {
        lappend reasons "output common mode is [format %.1f [expr {$cm_error*1e3}]] mV from vcmo"
    }
    set tail [expr {$tail_units*[dict get $op meter]}]
    dict set figures tail_ua [format %.3f [expr {$tail*1e6}]]
    if {abs($tail/$tail_nominal - 1) > $tail_window} {
        lappend reasons "tail current [format %.2f [expr {$tail*1e6}]] uA is off 16 uA by more than 10%"
    }

    set first [lindex $loop 0]
    set dc [lrange $first 1 2]
    set dc_db [expr {20*log10([cmfb::magnitude $dc])}]
    dict set figures loop_dc_db [format %.2f $dc_db]
    if {abs([cmfb::angle $dc]) > $sign_limit} {
        lappend reasons "loop gain at [lindex $first 0] Hz has phase [format %.1f [cmfb::angle $dc]] deg, not the negative-feedback sign"
    }
    if {$dc_db <= 0} {
        lappend reasons "loop gain at [lindex $first 0] Hz is below 1"
    }

    set crossings [cmfb::crossings $loop]
    if {[llength $crossings]} {
        dict set figures ugf_mhz [format %.3f [expr {[lindex $crossings 0 0]/1e6}]]
        set margin [lindex [cmfb::worst $crossings] 1]
    } else {
        lappend reasons "loop gain never crosses 1 below [lindex $loop end 0] Hz"
        set margin 0
    }
    if {[llength $reasons]} {
        set margin 0
    }
    dict set figures pm_deg [format %.2f $margin]
    return [list $figures $reasons]
}

# STATES
# The loop is judged in each state on its own files, cmfb_STATE_op.dat, _tv.dat and _ti.dat.
# A state's figures carry its name before the unit (pm_az_deg), and pm_deg is the smaller
# margin, so a voided state sets it to 0.

proc cmfb::state_name {name state} {
    if {![regsub {_([a-z]+)$} $name "_${state}_\\1" tagged]} {
        error "figure $name has no unit"
    }
    return $tagged
}

proc cmfb::state {folder state} {
    set op [cmfb::read_op [file join $folder cmfb_${state}_op.dat]]
    set voltage_rows [cmfb::read_ac [file join $folder cmfb_${state}_tv.dat] 2]
    set current_rows [cmfb::read_ac [file join $folder cmfb_${state}_ti.dat] 1]
    lassign [cmfb::judge $op [cmfb::loop_gain $voltage_rows $current_rows]] figures reasons
    foreach input {inp inn in2p in2n} {
        dict set figures ${input}_mv [format %.2f [expr {1e3*[dict get $op $input]}]]
    }
    return [list $figures $reasons]
}

# The figures of the run in folder, as printed lines.
proc cmfb::evaluate {folder} {
    set lines {}
    set margins {}
    foreach state {az conv} {
        lassign [cmfb::state $folder $state] figures reasons
        foreach reason $reasons {
            lappend lines "cmfb margin voided in the $state state: $reason"
        }
        dict for {name value} $figures {
            lappend lines "[cmfb::state_name $name $state] = $value"
        }
        lappend margins [dict get $figures pm_deg]
    }
    lappend lines "pm_deg = [format %.2f [tcl::mathfunc::min {*}$margins]]"
    return $lines
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {cmfb::evaluate [runlog::folder]} lines]} {
        puts stderr "cmfb: $lines"
        exit 1
    }
    puts [join $lines \n]
}

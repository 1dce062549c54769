source [file join [file dirname [file normalize [info script]]] .. benches post runlog.tcl]

namespace eval model {
    # Figures of the block testbenches that the fit reads, by testbench.
    variable core_figures {g tau1_ns}
    variable back_figures {a2 tau2_ns offset_in2_mv}
    variable shift_figures {in2_mv in2_ref_mv}
    # Model parameters in the order of the model testbench's options.
    variable names {G TAU1_NS SHIFT_MV REF_SHIFT_MV A2 TAU2_NS OFFSET_MV GAIN LAST}
}

# DECK ASSEMBLY
# A testbench as signoff would run it: the corner's header and the cells' netlist first,
# the deck's own includes under $ROOT inlined, the kit's standard cells in place of the
# deck's bare include of them, and the corner's parameters again at the end, because a
# later .param wins and decks set vddd for themselves.
proc model::read_text {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc model::inline {text root stdcells {depth 0}} {
    if {$depth > 4} {
        error "includes nested too deep"
    }
    set lines {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.end\s*$} $line]} continue
        if {[regexp -nocase {^\s*\.include\s+(\S+)} $line -> target]} {
            set target [string map [list {$ROOT} $root] $target]
            if {[file tail $target] eq "sg13g2_stdcell.spice"} {
                lappend lines ".include $stdcells"
                continue
            }
            if {[file pathtype $target] ne "absolute"} {
                error "include $target is not under \$ROOT"
            }
            set inner [model::read_text $target]
            lappend lines "* from $target" [model::inline $inner $root $stdcells [expr {$depth + 1}]]
            continue
        }
        lappend lines [string map [list {$ROOT} $root] $line]
    }
    return [join $lines \n]
}

proc model::deck {path header netlist root stdcells} {
    set text [model::read_text $path]
    set lines [split $text \n]
    set title [lindex $lines 0]
    if {![string match {\**} $title] || [string trim $title] eq "*"} {
        error "$path has no title line"
    }
    set body [model::inline [join [lrange $lines 1 end] \n] $root $stdcells]
    set corner {}
    foreach line [split [model::read_text $header] \n] {
        if {[regexp -nocase {^\s*\.param\s} $line]} {
            lappend corner $line
        }
    }
    if {![llength $corner]} {
        error "header $header sets no parameters"
    }
    return [join [list $title ".include $header" ".include $stdcells" ".include $netlist" \
        $body "* corner" {*}$corner ".end" ""] \n]
}

# A run that ngspice stopped, as its first line that says so, or "" for a run that ended.
# A failed measure is not a stop, since the figures that are needed are required by name.
proc model::stopped {text} {
    foreach line [split $text \n] {
        if {[regexp -nocase {simulation\(s\) aborted|timestep too small|fatal error|cannot open|no such file} $line]} {
            return [string trim $line]
        }
    }
    return ""
}

# FIT
# The model's parameters from the figures of the block testbenches. G and tau1 come from
# the preamplifier with the sampling caps, A2 and tau2 from the second stage loaded by the
# latch. The residual offset is the second stage's and latch's offset at in2 over G, and
# each shift is the column's in2p - in2n at a zero sampled difference, over G, in the
# signal conversion and in the reference conversion of digital auto-zero.
#
# The offset run of back.sp ramps in2 over +-10 mV. A comparator that makes no decision
# there (a stuck or hysteretic stage) leaves no offset, and the model is run with none,
# but the fit is marked as incomplete so the code difference can never pass on it.
proc model::fit {core back shift} {
    variable core_figures
    variable back_figures
    variable shift_figures
    lassign [runlog::require $core {*}$core_figures] g tau1
    lassign [runlog::require $back {*}[lrange $back_figures 0 1]] a2 tau2
    lassign [runlog::require $shift {*}$shift_figures] in2 in2_ref
    if {$g == 0} {
        error "preamplifier gain is zero"
    }
    foreach {name value} [list tau1_ns $tau1 tau2_ns $tau2] {
        if {$value <= 0} {
            error "$name = $value is not a time constant"
        }
    }
    set offset 0.0
    set complete 0
    if {[dict exists $back [lindex $back_figures 2]]} {
        set offset [expr {[dict get $back [lindex $back_figures 2]] / $g}]
        set complete 1
    }
    return [list [dict create G $g TAU1_NS $tau1 SHIFT_MV [expr {$in2 / $g}] \
        REF_SHIFT_MV [expr {$in2_ref / $g}] A2 $a2 TAU2_NS $tau2 OFFSET_MV $offset] $complete]
}

# The ramp of the transistor run: its gain and its last step past rampn, in LSB.
proc model::ramp {figures} {
    lassign [runlog::require $figures gain_mode last_step] gain last
    if {$gain != 1 && $gain != 2 && $gain != 4} {
        error "gain_mode = $gain is not a gain of 1, 2 or 4"
    }
    if {$last != round($last) || $last < 0 || $last > 63} {
        error "last_step = $last is not a step from 0 to 63"
    }
    return [dict create GAIN [expr {int($gain)}] LAST [expr {int(round($last))}]]
}

# CODES
# A conversion is {level code valid flag daz} on either side.
#
# Lines of the model testbench: "conversion K level L start S length N daz D ref_first F
# ref_len R code C valid V flag X".
proc model::model_codes {text count} {
    set codes {}
    foreach line [split $text \n] {
        if {[regexp {^conversion (\d+) level (\S+) start (\d+) length (\d+) daz (\S+) ref_first (\d+) ref_len (\d+) code (\S+) valid (\S+) flag (\S+)$} \
                $line -> index level first length daz reference_first reference_len code valid flag]} {
            if {![string is double -strict $level] || ![string is integer -strict $code] ||
                    $valid ni {0 1} || $flag ni {0 1} || $daz ni {0 1}} {
                error "garbled conversion line: $line"
            }
            if {$index != [llength $codes] + 1} {
                error "conversion $index out of order"
            }
            lappend codes [list $level $code $valid $flag $daz]
        } elseif {[string match error* $line]} {
            error "model testbench: $line"
        } elseif {[string match conversion* $line]} {
            error "garbled conversion line: $line"
        }
    }
    if {[llength $codes] != $count} {
        error "model testbench gave [llength $codes] conversions of $count"
    }
    return $codes
}

# Codes of the transistor run from its figures, valid and flag where they are above half
# of vddd.
proc model::column_codes {figures count vddd} {
    set codes {}
    for {set index 1} {$index <= $count} {incr index} {
        lassign [runlog::require $figures level_$index code_$index valid_$index flag_$index daz_$index] \
            level code valid flag daz
        if {$daz != 0 && $daz != 1} {
            error "daz_$index = $daz is not a mode"
        }
        lappend codes [list $level [expr {round($code)}] [expr {$valid > $vddd / 2}] \
            [expr {$flag > $vddd / 2}] [expr {round($daz)}]]
    }
    return $codes
}

# Worst |model code - transistor code| over the conversions of one mode (0 base, 1 digital
# auto-zero) or of both (""). A conversion that ends without valid or with a flag on
# either side counts as a full-scale miss.
proc model::code_diff {model column {mode ""}} {
    if {[llength $model] != [llength $column] || ![llength $model]} {
        error "model and transistor codes do not pair up"
    }
    if {$mode ni {"" 0 1}} {
        error "mode $mode is neither 0 nor 1"
    }
    set worst {}
    foreach ours $model theirs $column {
        lassign $ours level_model code_model valid_model flag_model daz_model
        lassign $theirs level_column code_column valid_column flag_column daz_column
        if {abs($level_model - $level_column) > 1e-3} {
            error "levels differ: $level_model against $level_column"
        }
        if {$daz_model != $daz_column} {
            error "modes differ at level $level_model: daz $daz_model against $daz_column"
        }
        if {$mode ne "" && $daz_model != $mode} continue
        set diff [expr {abs($code_model - $code_column)}]
        if {!$valid_model || !$valid_column || $flag_model || $flag_column} {
            set diff 1024
        }
        set worst [expr {$worst eq "" ? $diff : max($worst, $diff)}]
    }
    if {$worst eq ""} {
        error "no conversion in mode $mode"
    }
    return $worst
}

# ICARUS
# Sources of the model testbench and the options that set its parameters.
proc model::sources {root} {
    set files {}
    foreach source {model/model_tb.sv model/lc_column.sv rtl/lc_digital.sv rtl/lc_seq.sv rtl/lc_reg.sv} {
        lappend files [file join $root $source]
    }
    return $files
}

proc model::options {parameters} {
    variable names
    set options {}
    foreach name $names {
        if {![dict exists $parameters $name]} {
            error "parameter $name is not set"
        }
        lappend options -Pmodel_tb.$name=[format %.6g [dict get $parameters $name]]
    }
    return $options
}

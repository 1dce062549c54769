source [file join [file dirname [file normalize [info script]]] .. benches post runlog.tcl]

namespace eval model {
    # Figures of the block testbenches that the fit reads, by testbench.
    variable core_figures {g tau1_ns}
    variable back_figures {a2 tau2_ns offset_in2_mv}
    variable shift_figures {in2_mv}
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
# the shift is the column's in2p - in2n at a zero sampled difference, over G.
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
    lassign [runlog::require $shift {*}$shift_figures] in2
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
        A2 $a2 TAU2_NS $tau2 OFFSET_MV $offset] $complete]
}

# CODES
# Lines of the model testbench: "conversion K level L start S length N code C valid V".
proc model::model_codes {text count} {
    set codes {}
    foreach line [split $text \n] {
        if {[regexp {^conversion (\d+) level (\S+) start (\d+) length (\d+) code (\S+) valid (\S+)$} \
                $line -> index level first length code valid]} {
            if {![string is integer -strict $code] || $valid ni {0 1}} {
                error "garbled conversion line: $line"
            }
            if {$index != [llength $codes] + 1} {
                error "conversion $index out of order"
            }
            lappend codes [list $level $code $valid]
        } elseif {[string match error* $line]} {
            error "model testbench: $line"
        }
    }
    if {[llength $codes] != $count} {
        error "model testbench gave [llength $codes] conversions of $count"
    }
    return $codes
}

# Codes of the transistor run from its figures, valid where the flag is above half of vddd.
proc model::column_codes {figures count vddd} {
    set codes {}
    for {set index 1} {$index <= $count} {incr index} {
        lassign [runlog::require $figures level_$index code_$index valid_$index] level code valid
        lappend codes [list $level [expr {round($code)}] [expr {$valid > $vddd / 2}]]
    }
    return $codes
}

# Worst |model code - transistor code| over the levels. A conversion that ends without
# valid on either side counts as a full-scale miss.
proc model::code_diff {model column} {
    if {[llength $model] != [llength $column] || ![llength $model]} {
        error "model and transistor codes do not pair up"
    }
    set worst 0
    foreach ours $model theirs $column {
        lassign $ours level_model code_model valid_model
        lassign $theirs level_column code_column valid_column
        if {abs($level_model - $level_column) > 1e-3} {
            error "levels differ: $level_model against $level_column"
        }
        set diff [expr {abs($code_model - $code_column)}]
        if {!$valid_model || !$valid_column} {
            set diff 1024
        }
        set worst [expr {max($worst, $diff)}]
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
    set options {}
    foreach name {G TAU1_NS SHIFT_MV A2 TAU2_NS OFFSET_MV} {
        if {![dict exists $parameters $name]} {
            error "parameter $name is not set"
        }
        lappend options -Pmodel_tb.$name=[format %.6g [dict get $parameters $name]]
    }
    return $options
}

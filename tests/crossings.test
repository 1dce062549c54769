package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set script [file join $root benches post crossings.tcl]
set work [makeDirectory crossings]

# LOGS OF SIGNOFF SIM
# Codes of the three levels (960.7, 500.3, 40.5 LSB, targets 971, 511 and 51 with the fixed delay count of 4).
# The leakage list is inp, inn, in2p, in2n, o2p, o2n in the start state; the
# trip state is 0.5 pA everywhere.
set netlist "Not a sign-off. Schematic of sg13g2_buf_2, lc_sample, lc_core, lc_gain2, lc_latch and 2 more; runs in build/runs/x/spec"

proc conv_line {label codes} {
    lassign $codes code1 code2 code3
    return "conv $label: code_1=$code1, code_2=$code2, code_3=$code3, valid_1=1.2, valid_2=1.2, valid_3=1.2, level_1=960.7, level_2=500.3, level_3=40.5, levels_ok=3, code_err_lsb=1"
}
proc back_line {label} {
    return "blk_back $label: cm_v=0.7, a2_drain=7.1, a2=6.7047, f3db=5.7e+07, tau2_ns=2.7542, offset_in2_mv=-0.018"
}
proc core_line {label} {
    return "blk_core $label: out_cm_mv=699.1, a1=20.087..20.087, g_lf=13.558, g=13.558, tau1_ns=18.137, cin_ff=47.0"
}
proc leak_line {label {leak {-1.1 13.6 -0.95 10.6 -0.43 0.02}}} {
    set text "blk_leak $label: vb2_v=0.707"
    foreach node {inp inn in2p in2n o2p o2n} value $leak {
        append text ", leak_${node}_1=$value, leak_${node}_0=0.5"
    }
    return "$text, drift_plates_mv_1=-0.42"
}
proc log_text {label codes args} {
    global netlist
    set lines [list "\$ signoff sim benches/crossings.toml conv blk_core blk_back blk_leak -j 3 --corner [lindex $label 0]" \
        [conv_line $label $codes] [core_line $label] [back_line $label] [leak_line $label {*}$args] \
        "row convert_corners, met on the schematic: 3 levels (at least 3) at [lindex $label 0]" $netlist]
    return [join $lines \n]
}

# Writes the logs and runs the script, returning {exit_code note output}.
proc record {args} {
    global root script work
    set logs {}
    set index 0
    foreach text $args {
        set path [file join $work run[incr index].log]
        set handle [open $path w]
        puts $handle $text
        close $handle
        lappend logs $path
    }
    set path [file join $work crossings.rst]
    file delete $path
    set saved [pwd]
    cd $root
    set code [catch {exec tclsh $script benches/crossings.toml $path {*}$logs 2>@1} output]
    cd $saved
    set note {}
    if {[file exists $path]} {
        set handle [open $path]
        set note [read $handle]
        close $handle
    }
    return [list $code $note $output]
}

proc table_row {note corner} {
    set row {}
    foreach line [split $note \n] {
        if {[regexp {^   \* - (.*)$} $line -> cell]} {
            set row [expr {$cell eq $corner ? [list $cell] : {}}]
        } elseif {[llength $row] && [regexp {^     - (.*)$} $line -> cell]} {
            lappend row $cell
        } elseif {[llength $row]} {
            return $row
        }
    }
    error "no row for $corner"
}

# KNOWN ANSWER
test crossings-1 {codes against their targets, block figures and the source} -body {
    lassign [record [log_text fs {971 510 50}]] code note
    list $code [table_row $note "fs, 1.2 V, 27 C"]
} -result {0 {{fs, 1.2 V, 27 C} {971 (971), 510 (511), 50 (51)} {converts, 1 LSB} 20.1 13.6 18.1 6.70 2.8 {13.6, 10.6, 0.5} {schematic: run1.log}}}

test crossings-2 {an --at run meets its block runs from another log} -body {
    set hot "ss_cold temp=85.0 vdd=1.08 vddd=1.08"
    set analog "ss_cold temp=85.0 vdd=1.08"
    lassign [record [join [list "\$ signoff sim x conv blk_back" [conv_line $hot {971 511 51}] [back_line $hot] $netlist] \n] \
        [join [list "\$ signoff sim x blk_core blk_leak" [core_line $analog] [leak_line $analog] $netlist] \n]] code note
    set row [table_row $note "ss, 1.08 V, 85 C"]
    list $code [lindex $row 2] [lindex $row 3] [lindex $row end]
} -result {0 {converts, 0 LSB} 20.1 {schematic: run1.log, run2.log}}

test crossings-3 {a misconversion stays in as a miss with its codes} -body {
    lassign [record [log_text sf {971 511 56}]] code note
    list $code [lrange [table_row $note "sf, 1.2 V, 27 C"] 1 2]
} -result {0 {{971 (971), 511 (511), 56 (51)} {miss, 5 LSB}}}

test crossings-4 {the worst level is found in either order} -body {
    set first [lindex [table_row [lindex [record [log_text fs {970 514 55}]] 1] "fs, 1.2 V, 27 C"] 2]
    set last [lindex [table_row [lindex [record [log_text fs {975 514 50}]] 1] "fs, 1.2 V, 27 C"] 2]
    list $first $last
} -result {{miss, 4 LSB} {miss, 4 LSB}}

test crossings-5 {the largest leakage is found on either node and with either sign} -body {
    set inp [lindex [table_row [lindex [record [log_text fs {973 513 53} {-14.2 3.1 0.1 -22.5 0.3 0.1}]] 1] "fs, 1.2 V, 27 C"] 8]
    set inn [lindex [table_row [lindex [record [log_text fs {973 513 53} {3.1 14.2 22.5 0.1 0.1 -0.3}]] 1] "fs, 1.2 V, 27 C"] 8]
    list $inp $inn
} -result {{14.2, 22.5, 0.5} {14.2, 22.5, 0.5}}

test crossings-6 {two logs give a row each and name their commands and netlists} -body {
    lassign [record [log_text fs {973 513 53}] [log_text sf {972 513 53}]] code note
    list $code [regexp -all {\* - (fs|sf), } $note] [regexp -all {Schematic of sg13g2_buf_2} $note] \
        [regexp -all {``signoff sim benches/crossings.toml} $note] [regexp {generated by ``make crossings``} $note] \
        [regexp {comes from the schematic} $note]
} -result {0 2 2 2 1 1}

# MUST FAIL
test crossings-7 {a missing log fails and writes nothing} -body {
    set saved [pwd]
    cd $root
    set code [catch {exec tclsh $script benches/crossings.toml [file join $work none.rst] [file join $work absent.log] 2>@1} output]
    cd $saved
    list $code [file exists [file join $work none.rst]]
} -result {1 0}

test crossings-8 {a conv run that stopped is recorded and fails} -body {
    set text [regsub -line {^conv fs: .*$} [log_text fs {973 513 53}] {conv fs: ngspice: timestep too small; see build/runs/x/run.log}]
    lassign [record $text] code note output
    list $code [lrange [table_row $note "fs, 1.2 V, 27 C"] 1 2] [string match "*conv at fs, 1.2 V, 27 C: ngspice: timestep too small*" $output]
} -result {1 {stopped stopped} 1}

test crossings-9 {a block run that stopped is recorded and fails} -body {
    set text [regsub -line {^blk_back fs: .*$} [log_text fs {973 513 53}] {blk_back fs: ngspice: doAnalyses: TRAN: Timestep too small; see x}]
    lassign [record $text] code note output
    list $code [lrange [table_row $note "fs, 1.2 V, 27 C"] 6 7] [regexp {stopped before their end} $note] [string match "*1 runs stopped*" $output]
} -result {1 {stopped stopped} 1 1}

test crossings-10 {a missing block figure fails} -body {
    lrange [record [string map {", tau2_ns=2.7542" ""} [log_text fs {973 513 53}]]] 0 0
} -result 1

test crossings-11 {a missing block run fails} -body {
    lassign [record [regsub -line {^blk_leak .*$} [log_text fs {973 513 53}] {}]] code note output
    list $code [string match "*no run of blk_leak*" $output]
} -result {1 1}

test crossings-12 {a log without its command fails} -body {
    lassign [record [regsub {^[^\n]*\n} [log_text fs {973 513 53}] {}]] code note output
    list $code [string match "*command*" $output]
} -result {1 1}

test crossings-13 {an unfinished log fails} -body {
    lassign [record [regsub -line {^Not a sign-off.*$} [log_text fs {973 513 53}] {}]] code note output
    list $code [string match "*did not finish*" $output]
} -result {1 1}

test crossings-14 {a garbled code fails} -body {
    lassign [record [string map {code_2=512 code_2=5x2} [log_text fs {973 512 53}]]] code note output
    list $code [string match "*no code_2*" $output]
} -result {1 1}

test crossings-15 {a corner in no configuration fails} -body {
    lassign [record [log_text tf {973 513 53}]] code note output
    list $code [string match "*tf is in no configuration*" $output]
} -result {1 1}

test crossings-16 {a name printed twice with two values fails} -body {
    lassign [record [string map {a1=20.087..20.087 a1=20.087..21.5} [log_text fs {973 513 53}]]] code note output
    list $code [string match "*no a1*" $output]
} -result {1 1}

removeDirectory crossings
source $script

test crossings-view-1 {lc_core absent from the schematic list: extracted} {
    crossings::view "signoff sim x conv" "Schematic of sg13g2_buf_2, lc_sample, lc_gain2, lc_latch, lc_bias and 1 more"
} extracted
test crossings-view-2 {lc_core named in the list: schematic} {
    crossings::view "signoff sim x conv" "Schematic of lc_sample, lc_core, lc_gain2"
} schematic
test crossings-view-3 {--schematic on the command: schematic} {
    crossings::view "signoff sim x conv --schematic --corner fs" "Schematic of lc_sample, lc_gain2"
} schematic
test crossings-view-4 {an unread netlist line fails} -body {
    crossings::view "signoff sim x conv" "Layout of everything"
} -returnCodes error -match glob -result "unread netlist line*"

cleanupTests

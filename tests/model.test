package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. model fit.tcl]

# FIT
set core {g 12.0 tau1_ns 30.0}
set back {a2 6.0 tau2_ns 2.5 offset_in2_mv 1.5}
set shift {in2_mv -6.0 in2_ref_mv -4.5}

test model-fit-1 {parameters from the block figures} {
    lassign [model::fit $core $back $shift] parameters complete
    list $complete [dict get $parameters G] [dict get $parameters TAU1_NS] \
        [dict get $parameters A2] [dict get $parameters TAU2_NS]
} {1 12.0 30.0 6.0 2.5}
test model-fit-2 {shifts and offset referred to the input through G, with their signs} {
    lassign [model::fit $core $back $shift] parameters
    list [dict get $parameters SHIFT_MV] [dict get $parameters REF_SHIFT_MV] [dict get $parameters OFFSET_MV]
} {-0.5 -0.375 0.125}
test model-fit-3 {a stage that never decided leaves the fit incomplete, not zero and complete} {
    lassign [model::fit $core {a2 6.0 tau2_ns 2.5} $shift] parameters complete
    list $complete [dict get $parameters OFFSET_MV]
} {0 0.0}
test model-fit-4 {missing gain} -body {
    model::fit {tau1_ns 30.0} $back $shift
} -returnCodes error -match glob -result {*g is missing*}
test model-fit-5 {missing second-stage gain} -body {
    model::fit $core {tau2_ns 2.5 offset_in2_mv 1.2} $shift
} -returnCodes error -match glob -result {*a2 is missing*}
test model-fit-6 {missing shift run} -body {
    model::fit $core $back {}
} -returnCodes error -match glob -result {*in2_mv is missing*}
test model-fit-9 {missing reference shift} -body {
    model::fit $core $back {in2_mv -6.0}
} -returnCodes error -match glob -result {*in2_ref_mv is missing*}
test model-fit-7 {a time constant that is not one} -body {
    model::fit {g 12.0 tau1_ns -3} $back $shift
} -returnCodes error -match glob -result {*tau1_ns*}
test model-fit-8 {zero gain} -body {
    model::fit {g 0 tau1_ns 30} $back $shift
} -returnCodes error -match glob -result {*zero*}

# RAMP
test model-ramp-1 {gain and last step as ngspice prints them} {
    list [model::ramp {gain_mode 1.000000e+00 last_step 1.500000e+01}] \
         [model::ramp {gain_mode 4.000000e+00 last_step 3.100000e+01}]
} {{GAIN 1 LAST 15} {GAIN 4 LAST 31}}
test model-ramp-2 {a gain that the ramp generator has not} -body {
    model::ramp {gain_mode 3 last_step 15}
} -returnCodes error -match glob -result {*gain_mode = 3*}
test model-ramp-3 {a last step between counts} -body {
    model::ramp {gain_mode 1 last_step 15.5}
} -returnCodes error -match glob -result {*last_step = 15.5*}
test model-ramp-4 {a last step past the reference counts} -body {
    model::ramp {gain_mode 2 last_step 64}
} -returnCodes error -match glob -result {*last_step = 64*}
test model-ramp-5 {missing last step} -body {
    model::ramp {gain_mode 1}
} -returnCodes error -match glob -result {*last_step is missing*}

# STOPPED RUNS
test model-stopped-1 {a run that ended} {
    model::stopped "Error: measure  tflip  when(WHEN) : out of interval\nin2_mv = -6.5\nTotal analysis time (seconds) = 22.3"
} {}
test model-stopped-2 {a transient that stopped} {
    model::stopped "a2 = 4.7\ndoAnalyses: TRAN:  Timestep too small; time = 3.01e-08\ntran simulation(s) aborted"
} {doAnalyses: TRAN:  Timestep too small; time = 3.01e-08}
test model-stopped-3 {a fatal error} {
    model::stopped "ERROR: fatal error in ngspice, exit(1)"
} {ERROR: fatal error in ngspice, exit(1)}

# MODEL TESTBENCH OUTPUT
set lines "parameters G=12
conversion 1 level 960.7000 start 24 length 48 daz 0 ref_first 19 ref_len 16 code 971 valid 1 flag 0
conversion 2 level 500.3000 start 484 length 48 daz 1 ref_first 19 ref_len 16 code 522 valid 1 flag 1\ndone 2"
proc line {code valid flag daz} {
    return "conversion 1 level 1.0 start 0 length 48 daz $daz ref_first 19 ref_len 16 code $code valid $valid flag $flag"
}

test model-codes-1 {codes, flags and modes read in order} {
    model::model_codes $lines 2
} {{960.7000 971 1 0 0} {500.3000 522 1 1 1}}
test model-codes-2 {fewer conversions than levels} -body {
    model::model_codes $lines 3
} -returnCodes error -match glob -result {*2 conversions of 3*}
test model-codes-3 {garbled code} -body {
    model::model_codes [line 9x 1 0 0] 1
} -returnCodes error -match glob -result {*garbled*}
test model-codes-4 {unknown valid} -body {
    model::model_codes [line 9 x 0 0] 1
} -returnCodes error -match glob -result {*garbled*}
test model-codes-5 {unknown flag} -body {
    model::model_codes [line 9 1 2 0] 1
} -returnCodes error -match glob -result {*garbled*}
test model-codes-6 {unknown mode} -body {
    model::model_codes [line 9 1 0 x] 1
} -returnCodes error -match glob -result {*garbled*}
test model-codes-7 {a conversion line of the old form} -body {
    model::model_codes "conversion 1 level 1.0 start 0 length 48 code 9 valid 1" 1
} -returnCodes error -match glob -result {*garbled*}
test model-codes-8 {conversions out of order} -body {
    model::model_codes [string map {"conversion 1" "conversion 2"} [line 9 1 0 0]] 1
} -returnCodes error -match glob -result {*out of order*}
test model-codes-9 {testbench error} -body {
    model::model_codes "error: cannot read stimuli.txt" 0
} -returnCodes error -match glob -result {*cannot read*}
test model-codes-10 {empty output} -body {
    model::model_codes "" 3
} -returnCodes error -match glob -result {*0 conversions of 3*}

# TRANSISTOR CODES
set figures {level_1 960.7 code_1 970.9999 valid_1 1.2 flag_1 0.01 daz_1 0
             level_2 500.3 code_2 511 valid_2 0.3 flag_2 1.19 daz_2 1.000000e+00}
test model-column-1 {codes rounded, valid and flag against half of vddd, modes} {
    model::column_codes $figures 2 1.2
} {{960.7 971 1 0 0} {500.3 511 0 1 1}}
test model-column-2 {valid and flag judged at the corner's vddd} {
    lrange [lindex [model::column_codes {level_1 1 code_1 5 valid_1 0.58 flag_1 0.58 daz_1 0} 1 1.08] 0] 2 3
} {1 1}
test model-column-3 {missing code} -body {
    model::column_codes [dict remove $figures code_1] 1 1.2
} -returnCodes error -match glob -result {*code_1*}
test model-column-4 {missing flag} -body {
    model::column_codes [dict remove $figures flag_2] 2 1.2
} -returnCodes error -match glob -result {*flag_2*}
test model-column-5 {missing mode} -body {
    model::column_codes [dict remove $figures daz_1] 1 1.2
} -returnCodes error -match glob -result {*daz_1*}
test model-column-6 {a mode that is neither} -body {
    model::column_codes [dict replace $figures daz_1 0.5] 1 1.2
} -returnCodes error -match glob -result {*daz_1 = 0.5*}

# CODE DIFFERENCE
# Conversions are {level code valid flag daz}.
set base {{1 10 1 0 0} {2 20 1 0 1} {3 30 1 0 0}}
test model-diff-1 {worst difference, whichever level holds it} {
    list [model::code_diff $base {{1 12 1 0 0} {2 19 1 0 1} {3 30 1 0 0}}] \
         [model::code_diff [lreverse $base] {{3 30 1 0 0} {2 19 1 0 1} {1 12 1 0 0}}]
} {2 2}
test model-diff-2 {sign does not matter} {
    list [model::code_diff {{1 10 1 0 0}} {{1 13 1 0 0}}] [model::code_diff {{1 13 1 0 0}} {{1 10 1 0 0}}]
} {3 3}
test model-diff-3 {each mode alone, the worst of both over all} {
    set column {{1 12 1 0 0} {2 23 1 0 1} {3 31 1 0 0}}
    list [model::code_diff $base $column] [model::code_diff $base $column 0] [model::code_diff $base $column 1]
} {3 2 3}
test model-diff-4 {each mode alone, the other way round} {
    set column {{1 13 1 0 0} {2 21 1 0 1} {3 30 1 0 0}}
    list [model::code_diff $base $column] [model::code_diff $base $column 0] [model::code_diff $base $column 1]
} {3 3 1}
test model-diff-5 {no valid on the transistor side is a full-scale miss} {
    model::code_diff {{1 10 1 0 0} {2 20 1 0 0}} {{1 10 1 0 0} {2 20 0 0 0}}
} 1024
test model-diff-6 {no valid on the model side is a full-scale miss} {
    model::code_diff {{1 10 0 0 0}} {{1 10 1 0 0}}
} 1024
test model-diff-7 {a flag on the transistor side is a full-scale miss in its mode} {
    set column {{1 10 1 0 0} {2 20 1 1 1} {3 30 1 0 0}}
    list [model::code_diff $base $column] [model::code_diff $base $column 0] [model::code_diff $base $column 1]
} {1024 0 1024}
test model-diff-8 {a flag on the model side is a full-scale miss} {
    model::code_diff {{2 20 1 1 1}} {{2 20 1 0 1}}
} 1024
test model-diff-9 {levels that differ} -body {
    model::code_diff {{1 10 1 0 0}} {{1.5 10 1 0 0}}
} -returnCodes error -match glob -result {*levels differ*}
test model-diff-10 {modes that differ} -body {
    model::code_diff {{1 10 1 0 0}} {{1 10 1 0 1}}
} -returnCodes error -match glob -result {*modes differ*}
test model-diff-11 {no conversion in the mode asked for} -body {
    model::code_diff {{1 10 1 0 0}} {{1 10 1 0 0}} 1
} -returnCodes error -match glob -result {*no conversion in mode 1*}
test model-diff-12 {a mode that is neither} -body {
    model::code_diff {{1 10 1 0 0}} {{1 10 1 0 0}} 2
} -returnCodes error -match glob -result {*mode 2*}
test model-diff-13 {unpaired codes} -body {
    model::code_diff {{1 10 1 0 0} {2 20 1 0 0}} {{1 10 1 0 0}}
} -returnCodes error -match glob -result {*pair*}
test model-diff-14 {no codes} -body {
    model::code_diff {} {}
} -returnCodes error -match glob -result {*pair*}

# TESTBENCH OPTIONS
set parameters {G 12 TAU1_NS 30 SHIFT_MV -0.5 REF_SHIFT_MV -0.4 A2 6 TAU2_NS 2.5 OFFSET_MV 0.125 GAIN 4 LAST 31}
test model-options-1 {every parameter, the ramp's among them} {
    model::options $parameters
} {-Pmodel_tb.G=12 -Pmodel_tb.TAU1_NS=30 -Pmodel_tb.SHIFT_MV=-0.5 -Pmodel_tb.REF_SHIFT_MV=-0.4 -Pmodel_tb.A2=6 -Pmodel_tb.TAU2_NS=2.5 -Pmodel_tb.OFFSET_MV=0.125 -Pmodel_tb.GAIN=4 -Pmodel_tb.LAST=31}
test model-options-2 {a ramp without its last step} -body {
    model::options [dict remove $parameters LAST]
} -returnCodes error -match glob -result {*LAST is not set*}

# DECK ASSEMBLY
set folder [makeDirectory modeldeck]
proc write {name text} {
    set path [file join $::folder $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}
set header [write header.spice "* tt\n.lib models.lib mos_tt\n.param vdd=1.08\n.param vddd=1.08\n"]
set inner [write inner.sp "* inner\n.param vddd=1.2\nr1 a 0 1k\n.end\n"]
set deck [write deck.sp "* title of the deck\n.include \$ROOT/inner.sp\n.include sg13g2_stdcell.spice\nv1 a 0 {vdd}\n.end\n"]
set text [model::deck $deck $header /n/cells.spice $folder /kit/stdcell.spice]
set lines [split $text \n]

test model-deck-1 {title first, then header, kit cells and netlist} {
    lrange $lines 0 3
} [list "* title of the deck" ".include $header" ".include /kit/stdcell.spice" ".include /n/cells.spice"]
test model-deck-2 {includes under ROOT inlined, without their .end} {
    list [expr {"r1 a 0 1k" in $lines}] [llength [lsearch -all -regexp $lines {^\.end}]]
} {1 1}
test model-deck-3 {the deck's bare include of the kit cells points at the kit} {
    llength [lsearch -all $lines ".include /kit/stdcell.spice"]
} 2
test model-deck-4 {the corner's vddd comes after the deck's own} {
    expr {[lsearch $lines ".param vddd=1.08"] > [lsearch $lines ".param vddd=1.2"]}
} 1
test model-deck-5 {deck ends with .end} {
    lindex $lines end-1
} .end
test model-deck-6 {deck without a title line} -body {
    model::deck [write bare.sp ".include x\n"] $header /n/cells.spice $folder /kit/stdcell.spice
} -returnCodes error -match glob -result {*no title*}
test model-deck-7 {header without parameters} -body {
    model::deck $deck [write empty.spice "* tt\n"] /n/cells.spice $folder /kit/stdcell.spice
} -returnCodes error -match glob -result {*no parameters*}
test model-deck-8 {missing include} -body {
    model::deck [write lost.sp "* lost\n.include \$ROOT/nothing.sp\n"] $header /n/cells.spice $folder /kit/stdcell.spice
} -returnCodes error -match glob -result {*cannot read*}
test model-deck-9 {relative include that is not the kit's} -body {
    model::deck [write relative.sp "* relative\n.include other.sp\n"] $header /n/cells.spice $folder /kit/stdcell.spice
} -returnCodes error -match glob -result {*not under*}
removeDirectory modeldeck

# THE TESTBENCH COMMAND
test model-bench-1 {no signoff environment} -body {
    set saved [array get ::env]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    set status [catch {exec tclsh model/model_bench.tcl 2>@1} output]
    array set ::env $saved
    list $status $output
} -match glob -result {1 *SIGNOFF_DIR is not set*}
test model-bench-2 {unreadable header fails before any simulation} -body {
    set run [makeDirectory modelrun]
    set names {SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDDD PDK_ROOT}
    set saved [array get ::env]
    foreach name $names value [list $run tt $run/none.spice $run/none.spice 1.2 /nokit] {
        set ::env($name) $value
    }
    set status [catch {exec tclsh model/model_bench.tcl 2>@1} output]
    foreach name $names {
        unset ::env($name)
    }
    array set ::env $saved
    removeDirectory modelrun
    list $status $output
} -match glob -result {1 *cannot read*none.spice*}

cleanupTests

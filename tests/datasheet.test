package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. doc plots rows.tcl]
set script [file join [file dirname [info script]] .. doc plots rows.tcl]

# CONFIGURATION AND RUN
set limits [makeFile {
kind = "models"
kit = "ihp-sg13g2"

# CORNERS
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27
params = {vddd = 1.2}

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.08
temp = 0
res = "wcs"

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.32
temp = 85

[[spec]]
name = "code_error"
figure = "conv.code_err_lsb"
max = 2
unit = "LSB"

[[spec]]
name = "power"
figure = "conv.power_uw"
max = 90
corners = ["tt"]
reason = "typical only"
unit = "uW"

[[spec]]
name = "cmfb_pm"
figure = "cmfb.pm_deg"
min = 50
unit = "deg"

[[spec]]
name = "offset_sigma_stretch"
figure = "offset.offset_mv"
max = 0.4
samples = 20
statistic = "sigma"
corners = ["tt", "ff_hot"]
stretch = true
unit = "mV"

[[spec]]
name = "noise"
figure = "noise.vn_uv"
max = 350
corners = ["tt", "ss_cold"]
at = {temp = [27, 85]}
unit = "uV"

[[spec]]
name = "delay_spread"
figure = "delay.delay_dev_ns"
min = -5
max = 5
samples = 8
unit = "ns"

[[spec]]
name = "core_width"
figure = "lc_core.width_um"
max = 10
unit = "um"

[[spec]]
name = "startup"
figure = "startup.settle_us"
max = 2
unit = "us"
} case.limits.toml]

set config [makeFile "include = \"$limits\"

\[library\]
cells = \[\"lc_core\", \"lc_gain2\"\]   # leaf cells

\[\[bench\]\]
name = \"conv\"
deck = \"benches/conv.sp\"

\[\[spec\]\]
name = \"full_scale\"
figure = \"fullscale.code_diff_lsb\"
max = 1
unit = \"LSB\"
" case.toml]

set good_values {row,where,value,unit,netlist
code_error,tt,1.0,LSB,layout
code_error,ss_cold,1.0,LSB,layout
code_error,ff_hot,0.0,LSB,layout
power,tt,80.3815,uW,layout
power,ff_hot,95.9471,uW,layout
cmfb_pm,tt,69.87,deg,layout
cmfb_pm,ss_cold,70.93,deg,schematic
cmfb_pm,ff_hot,69.95,deg,layout
offset_sigma_stretch,"tt, sigma of 20 samples",0.41,mV,layout
offset_sigma_stretch,"ff_hot, sigma of 20 samples",0.517015,mV,layout
noise,tt temp=27,230.19,uV,layout
noise,tt temp=85,259.07,uV,layout
noise,ss_cold temp=27,234.25,uV,layout
noise,ss_cold temp=85,258.46,uV,layout
delay_spread,tt sample 1,1.5,ns,layout
delay_spread,tt sample 2,-3.25,ns,layout
delay_spread,tt sample 3,2.0,ns,layout
delay_spread,ss_cold sample 1,4.75,ns,layout
delay_spread,ss_cold sample 2,-4.5,ns,layout
core_width,the bounding box of lc_core,9.3,um,layout
full_scale,ff_hot,1.0,LSB,layout
}

# A run folder holding spec/values.csv with the given text.
proc run_with {name text} {
    set folder [makeDirectory $name]
    file mkdir [file join $folder spec]
    set handle [open [file join $folder spec values.csv] w]
    puts -nonewline $handle $text
    close $handle
    return $folder
}

# Cells of the named row in the table's lines, joined by |.
proc row_cells {lines name} {
    set start [lsearch -glob $lines "   \\* - ``$name``*"]
    if {$start < 0} {
        return absent
    }
    set cells [list [string range [lindex $lines $start] 7 end]]
    foreach line [lrange $lines [expr {$start + 1}] end] {
        if {![string match "     -*" $line]} break
        lappend cells [string trim [string range $line 6 end]]
    }
    return [join $cells |]
}

# KNOWN TABLE
test datasheet-1 {header of the table names the corners} {
    set lines [rows::table $config [run_with good $good_values]]
    lrange $lines 1 10
} {{   :header-rows: 1} {} {   * - Row} {     - Limit} {     - Unit} {     - tt} {     - ss_cold} {     - ff_hot} {     - Source} {   * - ``code_error``}}
test datasheet-2 {every corner of a plain row} {
    row_cells [rows::table $config [run_with good $good_values]] code_error
} {``code_error``|at most 2|LSB|1|1|0|extracted core}
test datasheet-3 {a typical-only row leaves the other corners empty and drops their figures} {
    row_cells [rows::table $config [run_with good $good_values]] power
} {``power``|at most 90|uW|80.38|||extracted core}
test datasheet-4 {a minimum row, two sources} {
    row_cells [rows::table $config [run_with good $good_values]] cmfb_pm
} {``cmfb_pm``|at least 50|deg|69.87|70.93|69.95|extracted core, schematic}
test datasheet-5 {a stretch row with its statistic} {
    row_cells [rows::table $config [run_with good $good_values]] offset_sigma_stretch
} {``offset_sigma_stretch`` (stretch)|sigma at most 0.4 over 20 samples|mV|0.41 (sigma of 20 samples)||0.517 (sigma of 20 samples)|extracted core}
test datasheet-6 {two temperatures at a corner, the worse shown with its own} {
    row_cells [rows::table $config [run_with good $good_values]] noise
} {``noise``|at most 350|uV|259.1 (worst of 2, temp=85)|258.5 (worst of 2, temp=85)||extracted core}
test datasheet-7 {two-sided row picks the sample nearer a limit at each corner} {
    row_cells [rows::table $config [run_with good $good_values]] delay_spread
} {``delay_spread``|-5 to 5, each of 8 samples|ns|-3.25 (worst of 3, sample 2)|4.75 (worst of 2, sample 1)|not run|extracted core}
test datasheet-8 {a layout dimension stands once} {
    row_cells [rows::table $config [run_with good $good_values]] core_width
} {``core_width``|at most 10|um|9.3 (the bounding box of lc_core)|||drawn layout}
test datasheet-9 {a row of the limits with no figure reads not run} {
    row_cells [rows::table $config [run_with good $good_values]] startup
} {``startup``|at most 2|us|not run|not run|not run|not run}
test datasheet-10 {the configuration's own row is marked} {
    row_cells [rows::table $config [run_with good $good_values]] full_scale
} {``full_scale`` (own row)|at most 1|LSB|not run|not run|1|extracted core}

# WORST OF, BOTH ORDERS
set max_row {name power max 90}
set min_row {name cmfb_pm min 50}
set both_row {name delay_spread min -5 max 5}
test datasheet-11 {maximum row: the larger value in either order} {
    list [dict get [rows::worse $max_row {value 80} {value 95}] value] \
         [dict get [rows::worse $max_row {value 95} {value 80}] value]
} {95 95}
test datasheet-12 {minimum row: the smaller value in either order} {
    list [dict get [rows::worse $min_row {value 70} {value 55}] value] \
         [dict get [rows::worse $min_row {value 55} {value 70}] value]
} {55 55}
test datasheet-13 {two-sided row: the value nearer either limit in either order} {
    list [dict get [rows::worse $both_row {value 4.9} {value -4.8}] value] \
         [dict get [rows::worse $both_row {value -4.8} {value 4.9}] value] \
         [dict get [rows::worse $both_row {value -6} {value 4}] value] \
         [dict get [rows::worse $both_row {value 4} {value -6}] value]
} {4.9 4.9 -6 -6}
test datasheet-14 {the same figures in reversed order give the same table} {
    set lines [split [string trim $good_values] \n]
    set reversed [join [concat [lrange $lines 0 0] [lreverse [lrange $lines 1 end]]] \n]
    set first [lrange [rows::table $config [run_with good $good_values]] 1 end]
    expr {$first eq [lrange [rows::table $config [run_with reversed $reversed]] 1 end]}
} 1

# WHOLE FILE
test datasheet-15 {the file says it is generated, by which command, from which run} {
    set output [makeFile "" rows.rst]
    set run [run_with good $good_values]
    exec tclsh $script $output $config $run
    set handle [open $output]
    set lines [split [read $handle] \n]
    close $handle
    list [string match "*Generated by doc/plots/rows.tcl*" [lindex $lines 0]] \
         [string match "*rows.tcl $output $config $run``" [lindex $lines 2]] \
         [string match "* $run, values written *, no report.json, *" [lindex $lines 5]]
} {1 1 1}
test datasheet-16 {a report.json names the signoff version and verdict} -body {
    set run [run_with reported $good_values]
    set handle [open [file join $run report.json] w]
    puts $handle {{"version": "1.6c", "name": "case", "verdict": "OPEN"}}
    close $handle
    rows::describe $run
} -match glob -result "*, signoff 1.6c run, verdict OPEN"

# INPUTS THAT MUST FAIL
# Each fails the command with its reason and leaves the old output in place.
proc fails_with {values} {
    set output [makeFile "old table" old.rst]
    set run [run_with bad $values]
    set status [catch {exec tclsh $::script $output $::config $run 2>@1} message]
    set handle [open $output]
    set kept [string trim [read $handle]]
    close $handle
    return [list $status $kept $message]
}
test datasheet-17 {missing values file} -body {
    set output [makeFile "old table" old.rst]
    set status [catch {exec tclsh $script $output $config [makeDirectory empty] 2>@1} message]
    list $status $message
} -match glob -result {1 *no values at*}
test datasheet-18 {missing column} -body {
    fails_with "row,where,value,unit\ncode_error,tt,1.0,LSB\n"
} -match glob -result {1 {old table} *no column netlist*}
test datasheet-19 {value that is no number} -body {
    fails_with "row,where,value,unit,netlist\ncode_error,tt,one,LSB,layout\n"
} -match glob -result {1 {old table} *not a number*}
test datasheet-20 {nan value} -body {
    fails_with "row,where,value,unit,netlist\ncode_error,tt,nan,LSB,layout\n"
} -match glob -result {1 {old table} *not a number*}
test datasheet-21 {line cut short} -body {
    fails_with "row,where,value,unit,netlist\ncode_error,tt,1.0\n"
} -match glob -result {1 {old table} *3 fields, not 5*}
test datasheet-22 {netlist of no known kind} -body {
    fails_with "row,where,value,unit,netlist\ncode_error,tt,1.0,LSB,sketch\n"
} -match glob -result {1 {old table} *netlist 'sketch'*}
test datasheet-23 {row that the configuration lacks} -body {
    fails_with "row,where,value,unit,netlist\nleakage,tt,1.0,pA,layout\n"
} -match glob -result {1 {old table} *row leakage*lacks*}
test datasheet-24 {unit that differs from the limit's} -body {
    fails_with "row,where,value,unit,netlist\npower,tt,0.08,mW,layout\n"
} -match glob -result {1 {old table} *in mW, its limit in uW*}
test datasheet-25 {empty values file} -body {
    fails_with ""
} -match glob -result {1 {old table} *empty*}
test datasheet-26 {configuration line that is not understood} -body {
    set broken [makeFile "\[\[spec\]\]\nname = \"power\"\nfigure = \"conv.power_uw\"\nmax = 90\nunit = uW\n" broken.toml]
    rows::read_toml $broken
} -returnCodes error -match glob -result {*unparsed value: uW*}
test datasheet-27 {missing configuration} -body {
    rows::read_toml [file join [temporaryDirectory] none.toml]
} -returnCodes error -match glob -result {no configuration at*}
test datasheet-28 {odd argument count} -body {
    rows::main [list out.rst $config]
} -returnCodes error -match glob -result {usage:*}

# SOURCE OF A RUN
set coreruns [makeDirectory coreruns]
file mkdir [file join $coreruns drawn netlists] [file join $coreruns plain netlists]
close [open [file join $coreruns drawn netlists lc_core.spice] w]
close [open [file join $coreruns plain netlists lc_core.schematic.spice] w]

test datasheet-source-1 {a run with the extracted core names it beside the schematics} -body {
    set ::rows::extracted_core [rows::core_view [file join $coreruns drawn]]
    rows::source schematic
} -cleanup {set ::rows::extracted_core 0} -result {extracted lc_core, other blocks schematic}
test datasheet-source-2 {a run of the core's schematic stays schematic} -body {
    set ::rows::extracted_core [rows::core_view [file join $coreruns plain]]
    rows::source schematic
} -cleanup {set ::rows::extracted_core 0} -result schematic
test datasheet-source-3 {an unknown netlist kind fails} -body {
    rows::source drawn
} -returnCodes error -match glob -result "netlist 'drawn' is none of*"

cleanupTests

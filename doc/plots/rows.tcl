# Rows table of the datasheet from sign-off runs and their configurations.

package require csv
package require json

namespace eval rows {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable columns {row where value unit netlist}
    variable sources {layout "extracted core" schematic schematic configured "command testbench"}
    variable extracted_core 0
}

# TOML SUBSET
# Enough of TOML for the configurations: tables, arrays of tables, and one-line values
# (strings, numbers, booleans, arrays and inline tables). Anything else is an error, so
# that a row is never dropped by a line that was not understood.

# Top-level pieces of text split at separator, outside quotes, brackets and braces.
proc rows::split_top {text separator} {
    set pieces {}
    set depth 0
    set quoted 0
    set current ""
    foreach char [split $text ""] {
        if {$quoted} {
            append current $char
            if {$char eq "\""} {set quoted 0}
            continue
        }
        switch -- $char {
            "\"" {set quoted 1}
            "\[" - "\{" {incr depth}
            "\]" - "\}" {incr depth -1}
        }
        if {$depth < 0} {
            error "unbalanced brackets in: $text"
        }
        if {$char eq $separator && $depth == 0} {
            lappend pieces [string trim $current]
            set current ""
        } else {
            append current $char
        }
    }
    if {$quoted || $depth != 0} {
        error "unclosed quote or bracket in: $text"
    }
    lappend pieces [string trim $current]
    return $pieces
}

# A line without its comment.
proc rows::strip_comment {line} {
    set quoted 0
    set index 0
    foreach char [split $line ""] {
        if {$char eq "\"" } {
            set quoted [expr {!$quoted}]
        } elseif {$char eq "#" && !$quoted} {
            return [string trim [string range $line 0 [expr {$index - 1}]]]
        }
        incr index
    }
    return [string trim $line]
}

proc rows::toml_value {text} {
    set text [string trim $text]
    if {[regexp {^"((?:[^"\\]|\\.)*)"$} $text -> body]} {
        return [string map {\\\" \" \\\\ \\} $body]
    }
    if {$text eq "true"} {return 1}
    if {$text eq "false"} {return 0}
    if {[string is double -strict $text]} {return $text}
    if {[regexp {^\[(.*)\]$} $text -> body]} {
        set items {}
        if {[string trim $body] ne ""} {
            foreach piece [rows::split_top $body ,] {
                if {$piece eq ""} continue
                lappend items [rows::toml_value $piece]
            }
        }
        return $items
    }
    if {[regexp {^\{(.*)\}$} $text -> body]} {
        set table {}
        if {[string trim $body] ne ""} {
            foreach piece [rows::split_top $body ,] {
                lassign [rows::split_top $piece =] key value
                if {![regexp {^[A-Za-z_][\w-]*$} $key] || $value eq ""} {
                    error "unparsed inline table entry: $piece"
                }
                dict set table $key [rows::toml_value $value]
            }
        }
        return $table
    }
    error "unparsed value: $text"
}

# Corners and rows of one file and the files it includes, includes first. Each row
# carries own = 1 unless it comes from a limits file (name.limits.toml).
proc rows::read_toml {path {seen {}}} {
    variable root
    if {[file pathtype $path] ne "absolute"} {
        set path [file join $root $path]
    }
    set path [file normalize $path]
    if {$path in $seen} {
        error "[file tail $path] includes itself"
    }
    if {![file readable $path]} {
        error "no configuration at $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle

    set top {}
    set corners {}
    set specs {}
    set table ""
    set entry {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [rows::strip_comment $line]
        if {$line eq ""} continue
        if {[regexp {^\[\[\s*([\w.]+)\s*\]\]$} $line -> name]} {
            if {$table ne ""} {lappend $table $entry}
            set table [expr {$name eq "corner" ? "corners" : ($name eq "spec" ? "specs" : "other")}]
            set entry {}
            continue
        }
        if {[regexp {^\[\s*([\w.]+)\s*\]$} $line -> name]} {
            if {$table ne ""} {lappend $table $entry}
            set table other
            set entry {}
            continue
        }
        if {![regexp {^([A-Za-z_][\w.-]*)\s*=\s*(.+)$} $line -> key value]} {
            error "[file tail $path]:$number: unparsed line: $line"
        }
        if {[catch {rows::toml_value $value} parsed]} {
            error "[file tail $path]:$number: $parsed"
        }
        if {$table eq ""} {
            dict set top $key $parsed
        } else {
            dict set entry $key $parsed
        }
    }
    if {$table ne ""} {lappend $table $entry}

    set own [expr {![string match *.limits.toml [file tail $path]]}]
    set marked {}
    foreach spec $specs {
        if {![dict exists $spec name] || ![dict exists $spec figure]} {
            error "[file tail $path]: a row lacks its name or figure"
        }
        if {![dict exists $spec min] && ![dict exists $spec max]} {
            error "[file tail $path]: row [dict get $spec name] has no limit"
        }
        lappend marked [dict replace $spec own $own]
    }

    set included_corners {}
    set included_specs {}
    if {[dict exists $top include]} {
        foreach file [dict get $top include] {
            lassign [rows::read_toml $file [concat $seen [list $path]]] more_corners more_specs
            lappend included_corners {*}$more_corners
            lappend included_specs {*}$more_specs
        }
    }
    set names $included_corners
    foreach corner $corners {
        if {![dict exists $corner name]} {
            error "[file tail $path]: a corner has no name"
        }
        lappend names [dict get $corner name]
    }
    return [list $names [concat $included_specs $marked]]
}

# VALUES
# spec/values.csv of a run as a list of dicts keyed by the column names.
proc rows::read_values {path} {
    variable columns
    if {![file readable $path]} {
        error "no values at $path"
    }
    set handle [open $path]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    if {![llength $lines]} {
        error "[file tail $path] is empty"
    }
    set header [csv::split [lindex $lines 0]]
    set positions {}
    foreach column $columns {
        set position [lsearch -exact $header $column]
        if {$position < 0} {
            error "[file tail $path] has no column $column"
        }
        dict set positions $column $position
    }
    set entries {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[string trim $line] eq ""} continue
        set fields [csv::split $line]
        if {[llength $fields] != [llength $header]} {
            error "[file tail $path]:$number: [llength $fields] fields, not [llength $header]"
        }
        set entry {}
        foreach column $columns {
            dict set entry $column [string trim [lindex $fields [dict get $positions $column]]]
        }
        set value [dict get $entry value]
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "[file tail $path]:$number: value '$value' of [dict get $entry row] is not a number"
        }
        if {[dict get $entry row] eq ""} {
            error "[file tail $path]:$number: no row name"
        }
        lappend entries $entry
    }
    return $entries
}

# The corner that a where field names and the rest of it, or {"" where} for a figure
# that belongs to no corner (a layout dimension).
proc rows::place {where corners} {
    foreach corner $corners {
        if {$where eq $corner} {
            return [list $corner ""]
        }
        set length [string length $corner]
        if {[string range $where 0 $length-1] eq $corner && [string index $where $length] in {, " "}} {
            return [list $corner [string trim [string range $where $length end] ", "]]
        }
    }
    return [list "" $where]
}

# WORST OF
# How far a value lies beyond its limit, larger is worse. A row with both limits takes
# the nearer side.
proc rows::excess {spec value} {
    set excess {}
    if {[dict exists $spec max]} {
        lappend excess [expr {$value - [dict get $spec max]}]
    }
    if {[dict exists $spec min]} {
        lappend excess [expr {[dict get $spec min] - $value}]
    }
    if {![llength $excess]} {
        error "row [dict get $spec name] has no limit"
    }
    return [tcl::mathfunc::max {*}$excess]
}

# The worse of two entries, the first one on a tie.
proc rows::worse {spec first second} {
    if {[rows::excess $spec [dict get $second value]] > [rows::excess $spec [dict get $first value]]} {
        return $second
    }
    return $first
}

# TEXT
proc rows::number {value} {
    if {abs($value) >= 1e4} {
        return [format %.0f $value]
    }
    return [format %.4g $value]
}

proc rows::limit {spec} {
    if {[dict exists $spec min] && [dict exists $spec max]} {
        set text "[rows::number [dict get $spec min]] to [rows::number [dict get $spec max]]"
    } elseif {[dict exists $spec max]} {
        set text "at most [rows::number [dict get $spec max]]"
    } else {
        set text "at least [rows::number [dict get $spec min]]"
    }
    if {[dict exists $spec statistic]} {
        set text "[dict get $spec statistic] $text"
    }
    if {[dict exists $spec samples]} {
        if {[dict exists $spec statistic]} {
            append text " over [dict get $spec samples] samples"
        } else {
            append text ", each of [dict get $spec samples] samples"
        }
    }
    return $text
}

# signoff writes "schematic" for a figure whose run simulated any cell from its schematic,
# so a run whose netlists hold the extracted lc_core names it beside the schematics.
proc rows::source {netlist} {
    variable sources
    variable extracted_core
    if {![dict exists $sources $netlist]} {
        error "netlist '$netlist' is none of [join [dict keys $sources] {, }]"
    }
    if {$netlist eq "schematic" && $extracted_core} {
        return "extracted lc_core, other blocks schematic"
    }
    return [dict get $sources $netlist]
}

proc rows::core_view {run} {
    set netlists [file join $run netlists]
    if {[file exists [file join $netlists lc_core.spice]]} {
        return 1
    }
    return 0
}

# Cells of one row: a figure for each corner, then the source. A corner that the row names
# but no entry reaches reads "not run"; a corner outside the row's list stays empty. A
# layout dimension belongs to no corner and stands in the first column alone.
proc rows::cells {spec entries corners} {
    set name [dict get $spec name]
    set applies $corners
    if {[regexp {\.(area_um2|width_um|height_um)$} [dict get $spec figure]]} {
        set applies [lrange $corners 0 0]
    } elseif {[dict exists $spec corners]} {
        set applies [dict get $spec corners]
        foreach corner $applies {
            if {$corner ni $corners} {
                error "row $name names corner $corner, which the configuration lacks"
            }
        }
    }
    set grouped {}
    set netlists {}
    foreach entry $entries {
        if {[dict get $entry row] ne $name} continue
        if {[dict exists $spec unit] && [dict get $entry unit] ne [dict get $spec unit]} {
            error "row $name is in [dict get $entry unit], its limit in [dict get $spec unit]"
        }
        lassign [rows::place [dict get $entry where] $corners] corner rest
        if {$corner eq ""} {
            set corner [lindex $applies 0]
        }

        # A bench that runs at more corners than the row names leaves figures that the
        # row does not hold, such as power at ff_hot.
        if {$corner ni $applies} continue

        dict lappend grouped $corner [dict replace $entry rest $rest]
        set source [rows::source [dict get $entry netlist]]
        if {[regexp {\.(area_um2|width_um|height_um)$} [dict get $spec figure]]} {
            set source "drawn layout"
        }
        if {$source ni $netlists} {
            lappend netlists $source
        }
    }
    set cells {}
    foreach corner $corners {
        if {![dict exists $grouped $corner]} {
            lappend cells [expr {$corner in $applies ? "not run" : ""}]
            continue
        }
        set group [dict get $grouped $corner]
        set worst [lindex $group 0]
        foreach entry [lrange $group 1 end] {
            set worst [rows::worse $spec $worst $entry]
        }
        set notes {}
        if {[llength $group] > 1} {
            lappend notes "worst of [llength $group]"
        }
        if {[dict get $worst rest] ne ""} {
            lappend notes [dict get $worst rest]
        }
        set text [rows::number [dict get $worst value]]
        if {[llength $notes]} {
            append text " ([join $notes {, }])"
        }
        lappend cells $text
    }
    lappend cells [expr {[llength $netlists] ? [join $netlists {, }] : "not run"}]
    return $cells
}

# One list-table for a configuration and its run.
proc rows::table {config run} {
    lassign [rows::read_toml $config] corners specs
    set entries [rows::read_values [file join $run spec values.csv]]
    set ::rows::extracted_core [rows::core_view $run]
    set known {}
    foreach spec $specs {
        lappend known [dict get $spec name]
    }
    foreach entry $entries {
        if {[dict get $entry row] ni $known} {
            error "[file join $run spec values.csv] holds row [dict get $entry row], which $config lacks"
        }
    }

    set lines [list ".. list-table:: Rows of $config, run $run" "   :header-rows: 1" ""]
    set header [concat Row Limit Unit $corners Source]
    lappend lines "   * - [lindex $header 0]"
    foreach title [lrange $header 1 end] {
        lappend lines "     - $title"
    }
    foreach spec $specs {
        set title "``[dict get $spec name]``"
        if {[dict exists $spec stretch] && [dict get $spec stretch]} {
            append title " (stretch)"
        }
        if {[dict get $spec own]} {
            append title " (own row)"
        }
        set unit [expr {[dict exists $spec unit] ? [dict get $spec unit] : ""}]
        set row [concat [list $title [rows::limit $spec] $unit] [rows::cells $spec $entries $corners]]
        lappend lines "   * - [lindex $row 0]"
        foreach cell [lrange $row 1 end] {
            lappend lines [string trimright "     - $cell"]
        }
    }
    return $lines
}

# What the header says of a run folder.
proc rows::describe {run} {
    set values [file join $run spec values.csv]
    set text "$run, values written [clock format [file mtime $values] -format {%Y-%m-%d %H:%M} -gmt 1] UTC"
    set report [file join $run report.json]
    if {[file readable $report]} {
        set handle [open $report]
        set data [json::json2dict [read $handle]]
        close $handle
        foreach key {version verdict} {
            if {![dict exists $data $key]} {
                error "$report has no $key"
            }
        }
        append text ", signoff [dict get $data version] run, verdict [dict get $data verdict]"
    } else {
        append text ", no report.json, so not a whole signoff run"
    }
    return $text
}

proc rows::main {arguments} {
    if {[llength $arguments] < 3 || [llength $arguments] % 2 != 1} {
        error "usage: tclsh doc/plots/rows.tcl OUTPUT CONFIG RUN ?CONFIG RUN ...?"
    }
    set output [lindex $arguments 0]
    set pairs [lrange $arguments 1 end]

    # Every table is made before the file is opened, so a failure leaves the old file.
    set body {}
    set runs {}
    foreach {config run} $pairs {
        lappend body {*}[rows::table $config $run] ""
        lappend runs "* [rows::describe $run]"
    }

    set lines [list \
        ".. Generated by doc/plots/rows.tcl. Rerun it, never edit this file." \
        "" \
        "This table is generated by ``tclsh doc/plots/rows.tcl [join $arguments { }]``" \
        "from these runs:" \
        "" \
        {*}$runs \
        "" \
        {*}$body]
    set handle [open $output w]
    puts -nonewline $handle [join $lines \n]
    close $handle
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {rows::main $argv} message]} {
        puts stderr "rows: $message"
        exit 1
    }
}

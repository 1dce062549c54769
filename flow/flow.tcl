# REPORT PARSING

# Violations left by the detailed router, from the last count in its log.
proc route_violations {text} {
    set counts [regexp -all -inline {Number of violations = (\d+)\.} $text]
    if {![llength $counts]} {
        error "the route log has no violation count"
    }
    return [lindex $counts end]
}

proc antenna_violations {text} {
    set counts [regexp -all -inline {Found (\d+) net violations\.} $text]
    if {[llength $counts] != 2} {
        error "expected one antenna count, found [expr {[llength $counts] / 2}]"
    }
    return [lindex $counts 1]
}

# Violating pins of report_check_types -violators, which prints nothing when clean.
proc electrical_violations {text} {
    set count 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [regexp {^-+$} $line]
                || [regexp {^max (slew|capacitance|fanout)$} $line]
                || [regexp {^Pin\s+Limit\s+\S+\s+Slack$} $line]} {
            continue
        }
        if {[regexp {^\S+\s+-?[0-9.]+\s+-?[0-9.]+\s+-?[0-9.]+ \(VIOLATED\)$} $line]} {
            incr count
            continue
        }
        error "unexpected line in the electrical report: $line"
    }
    return $count
}

# Ports and endpoints listed by check_setup -verbose, which prints nothing when all are
# constrained. Each warning gives its count and then the names, indented.
proc constraint_violations {text} {
    set count 0
    set listed 0
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} continue
        if {[regexp {^Warning: There (?:is|are) (\d+) .+\.$} $line -> number]} {
            if {$listed != $count} {
                error "the constraint report lists $listed names for $count"
            }
            incr count $number
            continue
        }
        if {$count > 0 && [regexp {^\s+\S+$} $line]} {
            incr listed
            continue
        }
        error "unexpected line in the constraint report: $line"
    }
    if {$listed != $count} {
        error "the constraint report lists $listed names for $count"
    }
    return $count
}

# Worst slack over the path groups of report_check_types -format slack_only.
proc worst_slack {text} {
    set worst ""
    set table 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [regexp {^-+$} $line]} continue
        if {[regexp {^Group\s+Slack$} $line]} {
            set table 1
            continue
        }
        if {!$table || ![regexp {^\S+\s+(-?[0-9]+\.[0-9]+)$} $line -> slack]} {
            error "unexpected line in the slack report: $line"
        }
        if {$worst eq "" || $slack < $worst} {
            set worst $slack
        }
    }
    if {$worst eq ""} {
        error "the slack report has no path group"
    }
    return $worst
}

proc klayout_violations {text} {
    if {![regexp {<report-database>.*</report-database>} $text]} {
        error "the KLayout report is not a complete report database"
    }
    return [regexp -all {<item>} $text]
}

proc read_report {path} {
    if {![file isfile $path]} {
        error "missing report $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# RUN
proc run_logged {log args} {
    if {[catch {exec {*}$args >& $log} message]} {
        catch {exec tail -n 40 $log} tail
        puts stderr $tail
        error "[lindex $args 0] failed, see $log"
    }
}

proc orfs_variable {orfs name} {
    if {[catch {exec {*}$orfs print-$name 2>@1} text]} {
        error "the flow cannot print $name: $text"
    }
    if {![regexp -line "^$name: (.*)$" $text -> value] || [string trim $value] eq ""} {
        error "the flow does not set $name"
    }
    return [string trim $value]
}

proc run_flow {root} {
    if {![info exists ::env(FLOW_HOME)]} {
        error "FLOW_HOME is not set"
    }
    set work [file join $root build flow]
    set orfs [list make -s -f $::env(FLOW_HOME)/Makefile DESIGN_CONFIG=$root/flow/config.mk \
        WORK_HOME=$work NUM_CORES=2]

    # FRESH RUN
    # Every stage reruns, so that no report of an earlier configuration is read.
    set results [orfs_variable $orfs RESULTS_DIR]
    set reports [orfs_variable $orfs REPORTS_DIR]
    set logs [orfs_variable $orfs LOG_DIR]
    set objects [orfs_variable $orfs OBJECTS_DIR]
    foreach folder [list $results $reports $logs $objects] {
        if {[string first $work/ $folder] != 0} {
            error "$folder lies outside $work"
        }
        file delete -force $folder
    }
    file mkdir $work

    # STOCK FLOW
    cd $work
    run_logged $work/flow.log {*}$orfs
    cd $root

    # TIMING AND ELECTRICAL RULES
    foreach corner {slow fast} {
        set ::env(LC_CORNER) $corner
        set ::env(LC_LIBERTY) [orfs_variable $orfs [string toupper $corner]_LIB_FILES]
        set ::env(LC_SDC) $root/flow/lc_digital.sdc
        set ::env(LC_RESULTS) $results
        set ::env(LC_REPORTS) $reports
        run_logged $work/report_$corner.log openroad -no_init -no_splash -threads 2 -exit $root/flow/report.tcl
    }

    # DRC
    # Density rules are left to the chip, because this block has no fill of its own.
    run_logged $work/drc.log klayout -b -r [orfs_variable $orfs KLAYOUT_DRC_FILE] \
        -rd in_gds=$results/6_final.gds -rd report_file=$reports/lc_drc.lyrdb \
        -rd densityRules=false -rd threads=1

    # FIGURES
    set route [route_violations [read_report $logs/5_2_route.log]]
    set antenna 0
    set electrical 0
    set constraints 0
    foreach corner {slow fast} {
        set antenna [expr {max($antenna, [antenna_violations [read_report $work/report_$corner.log]])}]
        incr electrical [electrical_violations [read_report $reports/lc_electrical_$corner.rpt]]
        set constraints [expr {max($constraints,
            [constraint_violations [read_report $reports/lc_constraints_$corner.rpt]])}]
    }
    set drc [klayout_violations [read_report $reports/lc_drc.lyrdb]]
    set setup [worst_slack [read_report $reports/lc_slack_max_slow.rpt]]
    set hold [worst_slack [read_report $reports/lc_slack_min_fast.rpt]]

    puts "route_violations = $route"
    puts "antenna_violations = $antenna"
    puts "drc_violations = $drc"
    puts "electrical_violations = $electrical"
    puts "constraint_violations = $constraints"
    puts "violations = [expr {$route + $antenna + $drc + $electrical + $constraints}]"
    puts "setup_slack_ns = $setup"
    puts "hold_slack_ns = $hold"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {run_flow [file dirname [file dirname [file normalize [info script]]]]} message]} {
        puts stderr "flow: $message"
        exit 1
    }
}
